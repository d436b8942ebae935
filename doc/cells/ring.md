# Ring oscillator and replica bias

## Design

The ring is a four-stage differential ring of symmetric-load delay cells after Maneatis ("Low-Jitter Process-Independent DLL and PLL Based on Self-Biased Techniques"). Each cell has an nfet differential pair (W 4, L 0.3 um), an nfet tail at vbn (W 20, L 0.3 um) and, on each side, two pfet_01v8_lvt loads of W 1.68, L 0.35 um, one diode-connected and one with its gate at vctl. Stage 3 feeds stage 0 with its outputs crossed. The ring node n(k) and its complement n(k+4) drive the first-stage buffer k, so ph(k+1) lags ph(k) by T/8 and ph(k+4) is the complement of ph(k). The nfets use twice the minimum length because flicker noise sets the ring's jitter. The loads stay at 0.35 um, because 0.7 um loads cannot reach 800 MHz at vmid.

The replica bias contains a quarter-scale half cell whose load gate is at vctl and whose input device is held on at vdd. A pfet_01v8_lvt pair compares the replica output with vctl and drives vbn through an nfet mirror, so every cell swings from vdd down to vctl. The pair is wide so that it keeps working with vctl at 1.3 V. A 200 fF MOS capacitor on vbn sets the dominant pole, and the replica loop shows no peaking.

## Ports

| cell | ports, in order |
|---|---|
| ring | `vctl vbn band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss` |
| replica_bias | `vctl vbn vdd vss` |

Frequency falls as vctl rises. band[2:0] is a binary code, 0 fastest and 7 slowest, and must be CMOS 0/vdd.

## Band bank and buffers

Every ring node carries 1, 2 and 4 unit MIM capacitors (1.4 by 1.4 um) for band0, band1 and band2, each group switched to vss by an nfet scaled with its capacitance. The band bits are buffered by two inverters inside the cell. Note that an off switch leaves its bottom plate floating, so the plate's DC level is set only by junction leakage.

Each first-stage buffer is an nfet pair with an lvt pfet mirror, its tail at vbn so that its current follows the ring's, and two inverters. The estimated wire loads (3 fF on each ring node, 5 fF on each phase) are the `CW` capacitors under `* wire estimate`. Remove them once the ring is drawn.

## Start-up

The amplifier's tail is a gate-grounded pfet of about 10 uA that does not depend on vbn. With vbn at 0 V the replica output sits at vdd, so the pair steers all of its tail current into vbn and vbn rises. No separate start-up circuit is needed. vbn reaches its final value within 100 ns of a supply step.

The ring itself only starts from noise, so the testbench kicks all eight ring nodes with `.ic` as one snapshot of the oscillation. Do not kick one pair alone. That leaves the floating band plates of that pair at another level, and its phases stay skewed by more than 1 ps for longer than the run.

## Testbench

Run `benches/blocks/osc_tb.sp` from a folder that holds the project's `.spiceinit` (`python3 scripts/run_blocks.py osc` does this in `build/blocks/`). It takes about 6.5 minutes at tt, 1.8 V, 27 C. vctl and the band bits come through 1 kOhm, and each phase drives an inverter of pfet W 2 and nfet W 1 (L 0.15 um) with 10 fF. The ring and the replica have their own supplies, so their currents are measured apart. The deck ends with `any_run_failed = 0` when every measurement succeeded.

## Results

Typical corner, `osc_tb.sp`:

| figure | value |
|---|---|
| f at vctl 0.45, 0.75 and 1.05 V, band 0 | 1620, 1150 and 605 MHz |
| f at vctl 0.45, 0.75 and 1.05 V, band 7 | 724, 486 and 243 MHz |
| smallest overlap of adjacent bands | 131% |
| 800 MHz point | band 2, vctl 0.790 V |
| K_vco at 800 MHz | -1.39 GHz/V |
| phase intervals at 800 MHz | 155.87 to 156.66 ps (spread 0.79 ps) |
| ph0 duty at 800 MHz | 52.3% |
| ring and buffers supply current at 800 MHz | 0.840 mA |
| replica_bias supply current at 800 MHz | 0.036 mA |
| replica output error, vctl 0.4 to 1.3 V | 10.2 mV at most |
| replica loop, vctl to replica output | -0.09 dB peaking, 187 MHz bandwidth |
| highest free-running frequency (band 0, vctl 0.4 V) | 1674 MHz |
| vbn error 100 ns after a supply step | 0.0 mV |

At the slow and fast corners, band 0 and band 7 were run at the ends of the window and at vmid. These come from a corner copy of the testbench that is not yet part of the project, with vmid moved from 0.75 V by the shift of an lvt V_SG at 1 uA per square.

| corner | vmid | band 0, vctl 0.4 V | band 0, vmid - 0.3 V | band 0, vmid | band 7, vmid | band 7, vmid + 0.3 V |
|---|---|---|---|---|---|---|
| ss, 1.71 V, 125 C | 0.70 V | 1236 MHz | 1235 MHz | 886 MHz | 396 MHz | 210 MHz |
| ff, 1.89 V, -40 C | 0.84 V | 2299 MHz | 2110 MHz | 1474 MHz | 598 MHz | 288 MHz |

Both corners cover 500 to 800 MHz inside the window.

## Known limits

- The first-stage duty depends on band and vctl. At tt it is 49.3% in band 0 and 53.4% in band 7 at vmid, and 52.3% at the 800 MHz point.
- Band 0 at vctl 0.4 V reaches 2.3 GHz at ff, well above the 1.7 GHz of tt. The divider must either reach this or the logic must keep vctl away from the bottom of its range in band 0.
- Random mismatch has not been run. The loads are small (1.68 by 0.35 um) and the ring draws only a third of its current budget, so the devices can be scaled up if the spacing run needs it.
- The extracted ring will run slower. At ss, band 0 gives 886 MHz at vmid, which leaves little margin for 800 MHz after extraction.
