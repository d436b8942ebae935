# Charge pump: steering below the cascodes

Steering the current between the source and two cascodes (one to vctl, one to the opposite rail) removes the dummy buffer and makes the switch threshold independent of vctl. It failed because the cascode source node of the idle path floats up and is recharged from vctl by a slow subthreshold tail, which left 0.7 to 1.1 fC per cycle in the third cycle of a three-point copy of charge_pump_tb.sp at tt. The switches were moved back to the output side with a buffered dummy node.
