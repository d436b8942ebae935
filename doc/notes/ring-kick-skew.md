# Phase spread from the start-up kick

The first benches started the ring with `.ic` on n0 and n4 alone and measured a spread of 2.1 ps over the eight intervals at 800 MHz (`osc_tb.sp`, tt), with the short and long intervals on either side of ph0 and ph4. The kick left the floating band plates under n0 and n4 at another DC level than the rest, and junction leakage takes far longer than the run to even them out. The testbench now kicks all eight nodes as one snapshot of the oscillation, which gives 0.79 ps.
