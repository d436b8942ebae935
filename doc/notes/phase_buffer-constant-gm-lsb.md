# phase_buffer: trim step with a constant-gm bias

With the legs biased from the bias cell's constant-gm current, the balance step is 0.31% at typical, 0.71% at slow and 0.17% at fast, and the common step 0.30%, 0.59% and 0.17% (short version of the block bench, 5.28 uA at slow and 4.98 uA at fast, the bias cell's constant-gm output scaled to one unit). The grounded-gate pfet that it replaced gave 0.22% to 0.44%, so the spread grew.

A leg current I that is fixed during an edge moves that edge by about C V I / I_d^2, where I_d is the first stage's drive, so the step follows the square of the stage delay (427 ps at slow, 239 ps at fast). A constant-gm current stays within 6% over the corners and cannot follow that. A leg current that scales with I_d^2 would hold the step. A current of vdd over a poly resistor, such as the one that sets I_cp (0.82 times typical at slow and 1.22 times at fast in the bias cell's corner table), moves in the right direction, but scaling the measured steps by it still leaves a spread of about 2.7 to 1 (0.55% against 0.20%). That case was not simulated.
