# duty_detector: trip point outside the bench's ramp

The duty bench of commit 3c9c6b1 gave no figure at the slow and fast corners and in samples 2, 4, 7 and 10, because `trip_from_ramp` found no mode-1 trip. At slow the ramp moved phase 0 from 48.0% to 51.4% at the detector's inputs, and the detector first decided 1 at the top of the ramp. That reference edge fell 78 ps after the ramp's turning point, so it was counted in the down half, and the up half held no trip. The phase buffer also compresses the input duty near 50% at slow (the pair ramp of plus or minus 1% at its inputs moved the outputs by only 0.14%), so the ramp's steps at the outputs were very uneven.

The bench now reads the trip from the preamp input instead of from the decisions alone. The preamp input difference at each reference edge is fitted against the duty of the cycles before it, lagged through the step response measured in the same run. This fit matched the run within about 1 mV at slow. The decisions then bracket the latch's threshold in volts, and the trip is the duty at which the fitted input reaches it. The pair's step and ramp move in_p between 48.5% and 51.5% in mode 0, the ramp in mode 1 moves it from 47.5% to 52.5%, and the bench fails with an exception when one mode's decisions do not change.

The bracket between two ramp steps can be 10 mV to 30 mV wide, which is up to 1.5% of duty. The point of the bracket nearest 0 V is taken, because the preamp and latch offset is a few millivolts (1.4 mV sigma for the preamp pair). The error left is of that order, about 0.2% of duty, apart from the lag of the preamp output on steep ramps that the cell guide describes.
