# Preset switch above 1 kOhm

The first transmission gate (nfet and pfet W=3 L=0.3) measured 1.64 kOhm at vctl = vmid = 0.75 V in `benches/blocks/loop_filter_tb.sp` at tt, because the pfet carries almost nothing at a 0.75 V source-gate voltage. At W=6 it gave 781 Ohm at tt but 1.46 kOhm in the same bench at ss, 1.71 V and 125 C. Both devices are now W=8 with the long gate kept for leakage, which gives 578 Ohm at tt and 1.09 kOhm at ss.
