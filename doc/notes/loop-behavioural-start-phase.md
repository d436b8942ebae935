# Behavioural loop started a cycle off

The first run of `benches/dev/loop_behavioural.sp` started the divider output high, so the DN flip-flop took the power-up edge at time zero and the PFD began one cycle out of step. The phase error then grew from 1.6 ns to 20 ns and stayed there, which looked like positive feedback. The deck now starts the ring's phase so that the divider output is low at time zero and its first rising edge comes 1 ns after the first reference edge, and the loop locks after 41 reference cycles.
