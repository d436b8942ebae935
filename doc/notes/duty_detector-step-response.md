# duty_detector: step response read from an uneven step

In the first version of the reworked duty bench, sample 1 of typical gave a step response of 1.071, 1.016, 1.003 and 1 at the four edges after the mode-0 step, so the averaged input seemed to overshoot. The response was read from the preamp input alone, normalized to its level at the fourth edge. The duty at the detector's inputs did not hold a clean step, though. The difference of phase 0 and phase 4 went from -5.31% to +3.82% in the cycle of the step and then held at +1.32%, so the averager was following a duty that overshot, not overshooting itself.

The bench now solves the response edge by edge from the duty change of every cycle since the step. Each edge adds one unknown weight, and the weight at the fourth edge is the settled gain. The same run then gives 0.780, 0.953, 0.991 and 1, and the nominal typical run gives 0.787, 0.959, 0.993 and 1 instead of 0.733, 0.947, 0.991 and 1. The cause of the uneven duty step behind the phase buffer was not looked into.

A maximum time step of 50 ps in the detector run, tried to save CPU, made the duty of phase 0 jump by up to 0.3% from cycle to cycle at a constant input, and the solved response came out as 0.788, 0.974, 0.966 and 1 at typical. The run stays at 25 ps.
