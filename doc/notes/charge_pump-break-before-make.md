# Charge pump: both source switches off at the crossing

With dn and dnb from the PFD crossing near 0.9 V, the pfet_01v8 source switches were both off at the crossing, because psrc sat only 0.98 to 1.28 V above ground and the switches need about 0.6 V of gate drive with their body at vdd. The source current then charged psrc instead of flowing out, and the charge went to vdum at the end of the pulse. The sink switches had the same fault near the top of the window. In the pump bench's LoopCore deck at typical and vctl 0.75 V, the source delivered its current for about 147 ps and the sink for about 170 ps, which gave -16.8 ps of static phase error.

Changing the source switches to lvt (3/0.35 um) left -12.2 ps in the same run. The fix is a skewed inverter in front of each switch gate inside the pump. The pfet gates fall fast and rise slowly, and the nfet gates rise fast and fall slowly, so both switches of a pair conduct while their gates cross and psrc and nsnk stay within about 30 mV. This gave -2.1 ps at 0.75 V and +2.4 to -10.1 ps from 0.45 to 1.05 V at typical.

The rest of that spread came from the channel charge of the 3/0.35 um source switches, which rises with vctl. At 1.05 V the source delivered 2.31 fC against 2.53 fC from the sink in one run at zero offset. With 1/0.35 um switches it delivered 2.48 fC against 2.53 fC.
