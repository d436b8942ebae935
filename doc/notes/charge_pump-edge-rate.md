# Charge pump: sensitivity to the rise time of up

The sink switch needs its gate about 0.45 V above vctl, so at high vctl it turns on late in the rising edge of up and the sink loses charge to its own switch node. With kit inv_1 drivers loaded to 76 ps rise and 33 ps fall, the net charge at 1.05 V reached 0.63 fC (about 41 ps) in a three-point copy of charge_pump_tb.sp at tt, against 0.046 fC with 55 ps and 23 ps in charge_pump_tb.sp itself. This is not fixed in the pump. The PFD must keep the rise time of up, upb, dn and dnb at about 55 ps or less, or give equal rise and fall times, which kept the error between -5.1 and -1.6 ps with ideal 60 ps edges in the same three-point copy.

This dependence went away when each switch gate got its own skewed inverter inside the pump, so the PFD's edges no longer drive the switches directly (see the note on both source switches off at the crossing).
