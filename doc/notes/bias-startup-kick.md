# Bias: start-up kick from pb into nb

The first start-up device connected the core's pfet gate `pb` to its nfet gate `nb`. At ss, -40 C and 1.71 V with low resistors, that put the pfet and nfet diodes in series across a supply that barely covers both thresholds, and the core settled there with I_cp at 6.4 uA and I_buf at 0.24 uA after 5 us (`bias_tb.sp` with those models and supply). The kick now lifts `nb` from vdd, so the core's own loop takes over, and the same run starts in 526 ns.
