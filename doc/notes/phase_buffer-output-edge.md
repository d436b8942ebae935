# phase_buffer: slow output edges

With an output inverter of pfet W 5 and nfet W 2.5, out_p rose in 161 ps and fell in 116 ps (10 to 90%) into its lane load, because the mid node is slow on purpose for the trim (separate edge check run with the sources and loads of the block bench, tt, 1.8 V, 27 C). The inverter was widened to W 8 and W 4, which gives 122 ps and 94 ps. The first-stage nfet and the leg reference were retuned afterwards to keep code 0 at 50% and the step near 0.3%.
