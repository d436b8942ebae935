# Floating band plates

Each band capacitor's bottom plate was left floating when its switch was off, so it kept the level that its node had when the switch opened, and junction leakage was its only path to a DC level. In the band-step bench on commit 66088eb (`make band-step`, typical, ring nodes kicked and plates left alone), the off plates of a deck started in band 2 swung down to -0.336 V, so their switches' drains fell below vss near the bottom of every cycle. Their means sat 1.19 V below their nodes', and the plates of complementary nodes sat 173 mV apart (185 mV in band 4). Right after a step that turned a bit off, a plate reached -0.53 V.

## Fix

Every bottom plate now returns to the mean of its own ring node through a 0.5 MΩ `sky130_fd_pr__res_xhigh_po_0p35` (L 68 µm), the same on all 24 plates (commit 757b68e). An off plate then follows its node's swing about the node's own level, which keeps its switch's drain above vss over the whole swing. The plate levels were run at typical and vmid only. The resistor is about 40 times the 12 kΩ that a unit presents at 800 MHz. With a four-unit plate (about 73 fF) it settles in about 37 ns, well inside the 640 ns that the band search waits. The resistors are placed after the first stages in the netlist, because a mismatch sample draws each device's deviation in netlist order, so the ring's and first stages' draws are unchanged.

Some other choices were ruled out by reasoning, without a run:

- A plate tied to vctl would fall to about -0.3 V at the bottom of the window and would load the loop filter.
- A plate tied to vdd would swing above vdd.
- A plate tied to vss would swing below vss.
- A long pfet switched by the band bit carries tens of femtofarads of gate for the same resistance.
- A res_high_po of 0.5 MΩ would put about 9 fF on each end, against 1 fF for the xhigh_po.

Once the fix was in, the plates of the decks started in bands 2 and 4 stayed at +0.851 V and above. Complementary plates sat within 0.1 mV of each other, and every plate's mean lay within 0.1 mV of its node's (`make band-step` on commit 63626a9, and the same figures on commit 66088eb with the ring of commit 757b68e).

## Band steps and the sweeps' wait

The bench steps the code at vmid 24 ns after the start. It then reads the frequency over the sweep's own window (4 ns, or 7 ns in band 4), from each delay after the step, and compares it with a deck started in the new band.

| read after the step | 1 to 2, floating | 1 to 2, resistors | 3 to 4, floating | 3 to 4, resistors |
|---|---|---|---|---|
| 3 ns | -0.020% | -0.066% | +0.008% | -0.165% |
| 10 ns | +0.002% | -0.022% | +0.004% | -0.122% |
| 20 ns | +0.008% | -0.011% | +0.008% | -0.070% |
| 40 ns | +0.010% | -0.003% | +0.014% | -0.029% |
| 80 ns | +0.005% | -0.003% | +0.018% | -0.004% |
| 640 ns | +0.009% | +0.005% | +0.021% | -0.002% |

With floating plates the two decks agreed because the plates were wrong in both alike. With the resistors, a plate that has just been let go of reaches -0.38 V and its switch conducts until its resistor brings it back. Every sweep now waits `PLATE_SETTLE_S` (40 ns) instead of 3 ns after a step that turns a band bit off (steps 1 to 2, 3 to 4 and 5 to 6 in a sweep in code order). That leaves 0.03% at typical, a small share of the 25 ps step's own error of 0.3 to 0.9% at the top of the band plan. The band search's pairs (0 and 1, 2 and 3, 6 and 7) turn no bit off, so they do not wait.

## Band plan and gain at typical

These figures come from the `osc` bench at typical (vmid 0.750 V), on commit 66088eb with floating plates and on commit 757b68e with the resistors.

| figure | floating | resistors |
|---|---|---|
| band 0 to 7 at vmid (MHz) | 1076.4, 956.4, 857.3, 773.8, 702.1, 640.7, 587.6, 541.7 | 1045.6, 936.1, 838.9, 762.7, 686.3, 631.1, 578.9, 537.6 |
| lowest and highest frequency in the window (MHz) | 266.4, 1606.4 | 268.4, 1558.0 |
| smallest overlap of adjacent bands | 168.5% | 169.5% |
| band, vctl and K_vco for 800 MHz | 3, 0.7297 V, -1.285 GHz/V | 2, 0.7779 V, -1.395 GHz/V |
| ring deck against the oscillator deck | 0.001% | 0.001% |

Every band runs 0.8 to 2.9% slower, because each resistor puts about 1 fF of poly on its node and on its plate. The 800 MHz point therefore moves from band 3 below vmid to band 2 above it.

At the corners on commit 757b68e, the `osc` bench gives the following. The specification's range rows hold at both (at most 500 MHz, at least 800 MHz, at least 5%), as does the ring deck row (at most 0.2%).

| corner | lowest (MHz) | highest (MHz) | smallest overlap | ring deck | band, vctl, K_vco for 800 MHz |
|---|---|---|---|---|---|
| slow | 206.2 | 1196.0 | 149.3% | 0.016% | 0, 0.7244 V, -1.289 GHz/V |
| fast | 372.9 | 2027.4 | 172.8% | 0.001% | 6, 0.8232 V, -1.346 GHz/V |

In the CI run of commit 7ac10d6, with floating plates, the top of the slow corner was 1239 MHz, so the drawn ring's margin at slow falls from a ratio of 0.65 to 0.67 of the schematic.

## Phase spacing

On the `phases` bench at typical without mismatch, the worst interval falls from 0.126 to 0.034 ps at the ring nodes, from 0.244 to 0.090 ps after the first stage, and from 0.247 to 0.080 ps at the outputs (commits 66088eb and 757b68e). Over the ten mismatch samples on commit 757b68e, the worst values are as follows.

| place | floating, CI run of commit 7ac10d6 | resistors, commit 757b68e |
|---|---|---|
| ring nodes, worst and rms | 4.26 ps, 1.56 ps | 4.10 ps, 1.54 ps |
| first stage, worst and rms | 9.21 ps, 3.91 ps | 9.21 ps, 3.92 ps |
| outputs, worst and rms | 11.41 ps, 4.08 ps | 10.88 ps, 4.26 ps |
| samples outside ±8 ps | 4 | 3 |

The worst output of each sample is now 9.24, 7.15, 7.35, 7.63, 7.50, 6.79, 5.37, 8.88, 10.88 and 5.13 ps. The 24 resistors draw their own deviations ahead of the phase buffers, so each sample's phase buffers are other draws than before. That, and not the plates, is why single samples moved by several picoseconds at the outputs while the first stage's worst kept its value.

## Cost

The kit's xhigh_po model is a voltage-dependent resistor, and its 24 instances double the ring deck's CPU. A 100 ns ring deck at typical took 20.5 and 21.4 s without them, 40.8 and 41.1 s with them, and 22.8 s with 24 ideal 0.5 MΩ resistors in their place (run back to back on one core, for comparison only). The benches at typical, on commit 66088eb with floating plates and on commits 757b68e and 63626a9 with the resistors, took the following. The machine was shared, and its load was higher during the later runs.

| bench at typical | floating, CPU and wall | resistors, CPU and wall |
|---|---|---|
| `osc` | 252 s, 226 s | 473 s, 326 s |
| `model` | 533 s, 236 s | 792 s, 324 s |
| `band_step` | 723 s, 417 s | 1359 s, 463 s |

The model's three eight-band sweeps each wait 111 ns longer, and its lag runs and the loop's decks carry the same 24 resistors on larger decks. At typical the model bench's figures moved little: the ring's lag from 5.97 to 5.36 ns (share at once 0.61 to 0.59), the bandwidth from 2.27 to 2.52 MHz to 2.28 to 2.46 MHz, the phase margin from 57.99 to 58.14 degrees to 58.06 to 58.18 degrees, and relock from 60 and 89 to 59 and 90 cycles. Its logic bench failed no case in either run. The `model` bench was not run at slow or fast, nor were `pump`, `duty` and `loop`.

While a band bit is on, its resistors draw about 8 × 1.27 V / 0.5 MΩ, about 20 µA from the rings' loads. At vmid, the ring deck's supply current changed from 5.092 to 5.087 mA in band 2 and from 4.935 to 4.936 mA in band 4. The power row's loop run was not repeated.
