# Duty detector bench driver load

A kit `inv_2` driving a 60 fF sampler estimate rose in about 470 ps and fell in 190 ps, which moved every phase to about 38% duty and hid the 0.3% steps (first run of `benches/blocks/duty_detector_tb.sp`, tt). The bench now loads each driver with a 5 fF wire estimate plus the detector input, where the edges are about 50 ps and 25 ps. The remaining rise and fall mismatch of the driver is cancelled by the `skew` parameter of the stimulus, and the bench prints the measured duty of both phases of every tested pair.
