# Bias: vmid from a fixed current density

The first vmid came from a diode-connected lvt load (L = 0.35 um) fed with 17 uA from the constant-gm core. The current density that gave 0.78 V at typical moved vmid to 0.51 V at ss, 1.71 V and 125 C and to 1.01 V at ff, 1.89 V and -40 C (operating point with the testbench loads, nominal resistors), because the core current and the pfet mobility both move the load's overdrive. vmid now sits one near-threshold V_SG of the load device plus a resistor drop of I_b times 2.1 R_u below vdd, which holds the overdrive at vmid between 0.38 and 0.48 V at the slow and fast corners.
