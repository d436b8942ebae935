# PFD width difference runs ahead of the offset

A pulse that has been high for a while falls a few picoseconds later than a fresh one, because the evaluate node and the state inverter have not fully settled within the reset pulse. With a 0.65/1.3 um state inverter, `benches/blocks/pfd_tb.sp` at tt gave an up and dn width difference of 29 ps for a 20 ps offset (gain 1.46) and 1031 ps for 1 ns. Doubling the state inverter and widening the evaluate stage brought this to 23 ps for 20 ps. Shortening the reset to 156 ps for the corners gave back a little (24 ps, gain 1.22), and larger output inverters made it worse (26 ps), so they were not kept. The small-signal detector gain near lock is therefore about 1.2 times the large-offset gain, and the model should take it from the bench.
