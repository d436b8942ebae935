# Charge pump: dummy buffer input in triode at the bottom of the window

At the slow corner (ss, 1.71 V, 125 C) with vctl at 0.415 V, the dummy buffer's tail sat at 0.77 V and its diode load at 0.71 V, so the input device XMPIC had only 65 mV across it and ran in triode. The buffer then held vdum 28 mV above vctl (DC operating point with both sides idle). Each pulse moved nsnk by that offset, and its capacitance took the difference from vctl, so the sink delivered 2.29 fC against 2.63 fC from the source in the pump bench's LoopCore deck at zero offset. That is about +15 ps of static phase error. A lower cascode bias on the sink (vnc from 1.03 to 0.80 V) did not help.

Loads of nfet_01v8_lvt lower the diode to 0.60 V, and a 2 um input pair adds gain. The buffer then holds vdum within 3.8 mV of vctl at 0.415 V and within 7 mV at 1.12 V at the slow corner, and the net charge at 0.415 V falls to 0.059 fC.
