# phase_buffer: shared sign switch

With one sign switch for each bank, code 0 left the p path with its nfet switch on and the n path with its pfet switch on. The junctions behind the two switches differ, so at code 0 out_n was distorted 1.2% more than out_p with identical inputs (single-code version of the block bench, tt, 1.8 V, 27 C). The sign is now decoded per bit with NAND and NOR gates, so every leg is off at code 0 and both paths see the same load.
