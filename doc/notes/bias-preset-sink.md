# Bias: class-A sink on vmid

The first vmid buffer was an nfet follower with a 15 uA current sink. When the filter capacitor stood 0.3 V above vmid, the sink alone had to remove 20 pC, and the filter node was still outside 1% of vmid at the end of the 1.45 us window (`bias_tb.sp`, typical). A pfet follower now sinks the charge, driven from the same amplifier output through a diode level shifter, and the same step settles in 299 ns.
