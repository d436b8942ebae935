# phase_buffer: weak cross-coupling

A cross-coupled pair of W 0.42 and L 0.5 between the mid nodes passed an input complement error of 2.2% through almost unchanged (single-code version of the block bench without source skew correction, tt, 1.8 V, 27 C). The pair was widened to W 0.84 at L 0.15, which cuts the input complement error about ten times. The first-stage nfet was then narrowed to restore the balance between rise and fall delay, and the leg reference was lengthened to keep the trim step near 0.3%.
