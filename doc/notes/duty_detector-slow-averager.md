# Duty detector averager too slow

The first averager (40 kOhm with 250 fF, then 60 kOhm with 40 fF plus the preamp gates) settled with a dominant time constant near 14 ns, because the preamp input pair adds about 70 fF to the second section and the two sections interact. In a debug copy of `benches/blocks/duty_detector_tb.sp` (tt, 1.8 V, 27 C) a step from 52% to 49.7% was resolved only by the third clk edge, 59 ns after the change. The sections were shortened to 40 kOhm with 80 fF and 50 kOhm with 9 fF plus the gates, and a third pole at the preamp output (100 kOhm with 20 fF) now removes the larger ripple, so the same step is resolved by the second edge (39.6 ns in the bench at tt).
