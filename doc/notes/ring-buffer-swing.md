# First-stage buffer lost full swing at high vctl

With an lvt pfet in the buffer's first inverter, ph0 stopped at 1.0 to 1.8 V in band 0 at vctl 1.05 V and the period measurement failed (`osc_tb.sp`, tt). The buffer tail follows vbn, so its current is lowest at the top of the window while band 0 still runs near 560 MHz, and the amplifier output then never fell below 0.93 V. The buffer tail was widened from 2 to 3 um and the inverter went back to a pfet_01v8 of 2 um, which gives 0 to 1.8 V at that point.
