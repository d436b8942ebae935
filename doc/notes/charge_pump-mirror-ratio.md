# Charge pump: replica amplifier mirror ratio

With a 2 um output diode (nominal 1:8 to the 16 um sources) the replica node settled 50 to 100 mV below vctl, because the sources run at a lower V_SD than the diode and the amplifier had to unbalance its pair to make up for it (tt, 27 C, DC sweep). A 3.4 um diode made it worse and latched the amplifier at its limit. The diode is now 1.2 um, which keeps vrep within 28 mV of vctl from 0.35 to 1.25 V (tt, same sweep).
