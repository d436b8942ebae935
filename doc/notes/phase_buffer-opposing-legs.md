# phase_buffer: opposing legs below code 0

In the duty bench's CI run of commit 3c9c6b1, sample 1 of typical ended with pair 0 at balance -10 and common -5, where the transistors gave 47.29% and 49.60% against the 50.6% that the curves predicted. Two faults added up.

The curve run stepped the codes inside one transient and measured each step 3 ns later. Phase 0 was still moving by 0.2% to 0.45% every two periods at the end of each step, so the curves showed about a third of the settled slope (0.075% a code on phase 0, against 0.21% with every code held from the operating point in a typical run of the same cell). The likely cause is the switch of the balance pfet legs and of the common sign leg. It is a pfet that passes a low reference (vbp near 0.48 V, vcp near 0.27 V), so it is nearly off and the leg gates charge in subthreshold.

Below code 0 each trim turned on its 16-unit sign leg against up to 15 units of the other direction. At code -1 the difference of the two large currents set the step. In the oscillator deck with every code held from the operating point, the step from 0 to -1 of pair 3 was 1.03% (balance) and 1.62% (common) at typical and 1.87% and 2.52% at slow, while the mean step was 0.2% to 0.38%. With both trims at -1 the difference of pair 0 moved by +2.2% and that of pair 3 by -3.7% at slow, so the pairs no longer followed one curve.

The legs were changed to drive one direction at a time. A positive code turns on the legs of its set bits, and a negative code turns on a one-unit sign leg and the legs of its clear bits in the other direction. The sign bit steers each direction's reference onto a local line (tnq, tpq, tn4, tp4, cnq, cp4) or parks that line at its rail, so no decoder is needed. Every switch is now an nfet where its reference sits low and a pfet where it sits high. In the block bench (tt, 1.8 V, 27 C) the balance step of out_p is 0.223% to 0.413% over all 32 codes and the common step 0.176% to 0.282%, and the steps from 0 to -1 are 0.227% and 0.267%, so neither trim jumps at the sign change. The supply at code 0 is unchanged at 1.06 mW, and common code -1 now draws 1.14 mW instead of 2.69 mW.

The duty bench now measures every curve point in its own transient, with the codes held from the operating point.
