# phase_buffer: long-channel trim legs

The first trim legs were long nfets (W 0.42, L 4) and pfets (L 1) gated directly by the code bits, with one sign switch to the rail for each bank. A leg whose gate was on but whose switch was off still hung its whole channel on the mid node, about 200 fF, so the delay reached 320 ps and the two paths were loaded differently at code 0 (three-copy version of the block bench, tt, 1.8 V, 27 C). The legs are now short devices (L 0.5) mirrored from a small local reference, which gives the same microamps with a fraction of the gate area.
