# PFD reset pulse too long with a NAND and delay chain

The first reset path (a NAND of the two state nodes, two delay inverters, then a NAND with en) gave a 323 ps reset pulse in `benches/blocks/pfd_tb.sp` at tt, well above the 120 to 200 ps window. The loop had five gate delays plus the flip-flop, and the NAND outputs were heavily loaded. The reset is now one OAI gate of both evaluate nodes and en that drives the flip-flops directly, with its series pfets sized to set the width (156 ps in the same bench, 135 ps at ff and 195 ps at ss).
