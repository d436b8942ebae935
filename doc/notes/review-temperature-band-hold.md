# One band from -40 C to 125 C

The band search runs once, at the temperature where the link comes up, and the loop then holds that band while the die heats or cools. The review expected the ring's gain to follow hole mobility, which roughly halves from -40 C to 125 C, and asked whether the held band still reaches 800 MHz inside the control window (vmid +/- 0.3 V, within 0.4 to 1.3 V) and whether the loop bandwidth stays between 1.2 and 5 MHz. At the typical process and 1.8 V it does, in both directions. Heating is the tighter case, with 8% of margin on the bandwidth floor.

## Testbench

`benches/dev/temperature_hold.sp` contains the ring, replica_bias and bias cells. Each phase drives the stand-in inverter of `osc_tb.sp`, vctl and the band bits come through 1 kOhm from bench sources, and the ring is started by the same `.ic` snapshot on all eight ring nodes. The pump and detector bias inputs are diode-connected nfet stand-ins. A copy of the loop filter resistor (res_high_po_1p41, l = 22.675 um) gives its temperature drift, and a copy of the ring load held at 1 uA W/L and 0.1 V drain bias gives the load threshold.

At each end temperature the deck reads vmid, I_cp, R and the threshold from an operating point. It then steps the band up from 0 with vctl at vmid until f falls below 800 MHz and keeps the nearer of the last two bands. For each picked band at both temperatures it finds the 800 MHz vctl by secant to within 0.5 MHz and takes K_vco from two runs 25 mV either side. The unity-gain estimate is f_c = I_cp R |K_vco| / (2 pi N) with R = 5.5 kOhm scaled by the resistor copy and N = 16, and the closed-loop bandwidth is taken as 1.55 to 1.75 times f_c.

Run it with `python3 scripts/run_blocks.py temperature_hold`, which gives it the project's `.spiceinit`. It takes about 4 minutes (24 transients of 16 ns) and ends with `any_run_failed = 0`.

## Results

All figures are schematic, tt, 1.8 V, from `temperature_hold.sp`.

| figure | -40 C | 125 C |
|---|---|---|
| vmid | 0.680 V | 0.857 V |
| control window | 0.380 to 0.980 V | 0.557 to 1.157 V |
| load threshold at 1 uA W/L | 0.690 V | 0.511 V |
| load overdrive at vmid | 0.430 V | 0.433 V |
| I_cp | 16.43 uA | 15.23 uA |
| filter R | 5.35 kOhm | 5.82 kOhm |
| I_cp R | 87.9 mV | 88.7 mV |
| band picked by the search | 3 (801 MHz at vmid) | 2 (795 MHz at vmid) |

The lock points at 800 MHz are given below. The margin is the distance from vctl to the nearer edge of the window, with the window clipped to 0.4 to 1.3 V. The gain ratio is |K_vco| divided by f / V_ov, with V_ov the load overdrive at the lock point, so it is 1 for a ring whose f follows mobility times overdrive.

| case | band | temperature | vctl | margin | K_vco | gain ratio | f_c | bandwidth |
|---|---|---|---|---|---|---|---|---|
| search when cold | 3 | -40 C | 0.681 V | 0.281 V | -1.49 GHz/V | 0.80 | 1.30 MHz | 2.02 to 2.28 MHz |
| heating, band held | 3 | 125 C | 0.755 V | 0.198 V | -0.95 GHz/V | 0.63 | 0.84 MHz | 1.30 to 1.47 MHz |
| search when hot | 2 | 125 C | 0.852 V | 0.295 V | -1.10 GHz/V | 0.60 | 0.97 MHz | 1.50 to 1.69 MHz |
| cooling, band held | 2 | -40 C | 0.753 V | 0.227 V | -1.70 GHz/V | 0.76 | 1.49 MHz | 2.31 to 2.60 MHz |

## Conclusion

The held band stays usable in both directions at typical. Heating moves the band 3 lock point 102 mV below the hot vmid and cooling moves the band 2 lock point 73 mV above the cold vmid, which leaves 0.20 and 0.23 V to the window edges. The two searches pick adjacent bands, and one band step is worth 0.07 to 0.10 V of vctl at 800 MHz.

The bandwidth is the figure to watch. Heating with band 3 held gives 1.30 MHz at the low factor, 8% above the 1.2 MHz floor. Cooling with band 2 held gives at most 2.60 MHz, so the 5 MHz ceiling is not approached. Note that the hot f_c stays under 1.1 MHz, the lower end of the planned f_c range, even when the band is searched again at 125 C. The low bandwidth therefore comes from the hot ring and not from holding the band. The slow and fast corners were not run, and the hot case at the slow corner is the one to run next because its margin at typical is only 8%.

The bias cell already does its part. The load overdrive at vmid stays at 0.43 V and I_cp R moves by only 1% over the range, so f_c follows K_vco alone. The review's premise that f follows mobility times overdrive holds for f at vmid, which falls by only 12.5% in band 3 (801 to 701 MHz) from -40 C to 125 C because the overdrive is held. It does not hold for the gain, since the gain ratio falls from 0.76 to 0.80 when cold to 0.60 to 0.63 when hot. This ratio accounts for nearly all of the loss of K_vco when hot. Either of two changes would hold f_c flat:

- I_cp R rising with temperature, by 1.36 times from -40 C to 125 C (about 0.2% per kelvin) for the searched band, or 1.57 times with the band held.
- The overdrive at vmid falling with temperature. With the hot ratio of 0.60, 1.49 GHz/V at 800 MHz needs about 0.32 V of overdrive at 125 C instead of 0.43 V. This is an extrapolation from the runs above, not a simulated point.

The -40 C window reaches down to 0.380 V at typical, 20 mV below the 0.4 V limit. None of the lock points above come near it, but the window rule itself is broken at this corner, so it must be settled together with the slow cold case that the bias cell already reports.
