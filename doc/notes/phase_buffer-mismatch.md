# phase_buffer: edge spread under mismatch

At code 0 the cell moved its four output edges by 10.4 ps rms over seeds 1 to 10 (worst 30.7 ps), each timed from the in_p or in_n crossing that causes it and compared with the same deck without mismatch (development deck with the block bench's kit `inv_2` drivers and lane loads, tt_mm, 1.8 V, 27 C, 800 MHz). With the drivers replaced by transistor copies of `inv_2` held out of mismatch, the cell alone gave 6.7 ps rms (worst 17.9 ps).

Taking one device group at a time out of mismatch (a large `mult` in a copy of the cell, kit drivers) left 3.6 ps without the first-stage inverters, 9.7 ps without the cross-coupled pair, 10.3 ps without the output inverters and 10.4 ps without the trim legs and decoders. The first-stage inverters (nfet W 0.615, pfet W 1.6) set the spread. They drove the leg drains, the cross-coupled pair and the output gate with a delay near 320 ps, so a few percent of current mismatch became picoseconds directly. The legs are off at code 0 and add nothing.

The first stage and the cross-coupled pair were scaled together. With kit drivers the spread was 3.0 ps rms at twice the size and 2.0 ps at three times, and with clean drivers 1.77 ps at three times and 1.37 ps at four times. The cell now uses four times (nfet W 2.46, pfet W 6.4, pair W 3.36) and gives 1.49 ps rms (worst 3.58 ps) after the leg changes below. A cell of three times the size with no mismatch at all still showed 1.26 ps with kit drivers, so further scaling mostly loads the input. Each input now carries 8.9 um of gate width instead of 2.2 um, which the ring's output inverter must drive.

The faster mid node needs more leg current for the same step, because the step follows the square of the stage delay. The leg reference diode was changed from five units at L 0.5 to one unit at L 0.9, which raises every leg current by that ratio.

The sign and magnitude decoders were replaced at the same time by legs weighted straight from the two's complement bits, which cuts the cell from 263 to 117 devices. Their mismatch had no part in the spread, because every leg is off at code 0.
