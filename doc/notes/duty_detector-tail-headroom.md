# Duty detector preamp tail in triode

With a 2/1 um tail mirror and minimum transmission gates the averaged level sat near 0.80 V, the tail had about 0.18 V across it and carried roughly 3 uA instead of 10 uA, so the preamp gain was only about 4 (debug copy of `benches/blocks/duty_detector_tb.sp`, tt). The weak pfet of each gate passed the high level through several kOhm and pulled the average down. The mirror was widened to 8/1 um and the gate pfets doubled to 0.84 um, which brings the average to about 0.88 V and the full tail current back.
