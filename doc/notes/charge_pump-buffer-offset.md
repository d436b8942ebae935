# Charge pump: dummy node buffer offset

The first dummy node buffer used a 20/0.5 um lvt input pair and 2/1 um mirror, and its output sat 16 mV above vctl at 0.45 V and 21 mV below it at 1.05 V (tt, 27 C, DC sweep of one copy with up and dn low). Each steering event moves the switch node by that offset, which left 0.16 fC per cycle at 0.45 V in a three-point copy of charge_pump_tb.sp at tt. A 40/1 um pair and 2/4 um mirror halve the offset, and the smaller cascodes cut the charge per millivolt.
