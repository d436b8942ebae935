# Band bank capacitors ignored mult

The first band bank scaled its capacitors with `mult=2` and `mult=4` on `sky130_fd_pr__cap_mim_m3_1`, so all three bits gave the same step (band 1, 2 and 4 all near 822 to 855 MHz at vctl 0.75 V, run `sweep_band.sp`, tt). The kit's subcircuit uses `mult` only in its mismatch term and never multiplies the capacitance. Each bit is now built from 1, 2 or 4 parallel unit capacitors. The unit was 1.4 by 1.4 µm in the first cell and is 2.8 by 2.8 µm in the present ring (`spice/ring.spice`), four times the area, to keep the band step when the ring's devices were scaled up fourfold for matching.
