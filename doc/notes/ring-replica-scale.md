# Ring swung below vctl after scaling

With the ring cell scaled four times and the replica left at its first size, the ring nodes swung down to 0.57 V at vctl 0.745 V (`ring_phases.py`, tt, band 3), because the longer ring tail (L 0.6 um) carried more than four times the replica's current at the same vbn. The replica then set the current of another cell, and the symmetric load left its linear range. The replica is now a quarter of the new half cell with the same tail length (pfet_01v8_lvt W 1.68, nfet W 4 and tail W 40, L 0.6 um), and the ring nodes swing from 1.70 V down to 0.83 V at the same point.

The larger ring, buffer and replica tails put about 5.6 pF of gate on vbn. With the amplifier's tail at W 1.68 (about 40 uA), vbn was still 173 mV short of its final value 100 ns after starting from 0 V (`osc_tb.sp`, tt), because the amplifier slews vbn with its tail current. The tail is now W 3.36 (about 80 uA).
