# Ring oscillator and replica bias

## Design

The ring is a four-stage differential ring of symmetric-load delay cells after Maneatis ("Low-Jitter Process-Independent DLL and PLL Based on Self-Biased Techniques"). Each cell has an nfet differential pair, an nfet tail at vbn and, on each side, two pfet_01v8_lvt loads, one diode-connected and one with its gate at vctl. Stage 3 feeds stage 0 with its outputs crossed. Ring node n(k) and its complement n(k+4) drive first-stage buffer k, so ph(k+1) lags ph(k) by T/8 and ph(k+4) is the complement of ph(k).

The cell is four times the first cut in width and current, because random mismatch of the loads and the tail sets the spread of the cell delays. The tail is also twice as long as the first cut's, which cuts its share of the spread at no cost in speed. The loads stay at the minimum length of 0.35 um, because longer loads slow the ring more than their area helps. They are 1.2 times as wide as the first sizing (6.72 um), with the replica's loads scaled alike, because the drawn ring runs at about 0.71 of the schematic's speed, which put the slow corner's fastest band at 593 MHz at vmid and 800 MHz at 0.48 V, 0.07 V from the bottom of the window. The first stages' tails are narrowed by the same factor, so that they keep their first current at the higher vbn (the notes on the drawn ring's speed and power). The pair nfets keep twice the minimum length, because flicker noise sets the ring's jitter.

| device | size (W/L, um) | reason |
|---|---|---|
| pair nfet | 16 / 0.3 | twice the minimum length for flicker, 4x the first cut |
| tail nfet | 160 / 0.6 | long for matching, 4x the first cut's current |
| load pfet_01v8_lvt, diode and vctl gate | 8.06 / 0.35 | 1.2x the first sizing, so that the drawn ring reaches 800 MHz at the slow corner with margin |
| band bank unit | MIM 2.8 x 2.8 | 4x the first unit area, keeps the band step |
| band switch | 1.68, 3.36, 6.72 / 0.15 | scaled with its capacitors |
| band plate resistor, res_xhigh_po | 0.35 / 68 | 0.5 MOhm to its node, about 37 ns on a four-unit plate |

The replica bias contains a quarter-scale half cell of the ring cell (load W 2.015, pair device W 4 and tail W 40 at L 0.6 um) whose load gate is at vctl and whose input device is held on at vdd. A pfet_01v8_lvt pair compares the replica output with vctl and drives vbn through an nfet mirror, so every cell swings from vdd down to vctl. The mirror is twice the first cut's width for the larger amplifier current, which keeps the replica output within 5 mV of vctl. The amplifier's tail is a gate-grounded pfet of about 80 uA, eight times the first cut's, because it slews vbn with that current and the ring, buffer and replica tails put about 5.6 pF of gate on vbn. The replica must keep the ring tail's length, since a tail of another length carries another current at the same vbn.

## First-stage buffers

One fully differential stage serves each complementary pair of ring nodes and drives both of its phases. The stage for pair k is an nfet pair on n(k) and n(k+4) with its tail at vbn, loaded on each side by a pfet_01v8_lvt diode in parallel with a cross-coupled pfet_01v8_lvt. The cross-coupled devices are 0.6 of the diode, which gives gain near the crossing and pulls the high side to vdd after it. Each output (oa, ob) drives an inverter, and the two inverters (x, y) are tied by a weak cross-coupled inverter pair that holds them complementary. ph(k) is the inverse of y and ph(k+4) the inverse of x. Both edges of every phase are therefore set by the crossing of n(k) and n(k+4), and no edge is made by a single-ended mirror current.

| device | size (W/L, um) | reason |
|---|---|---|
| pair nfet | 8 / 0.5 | offset sigma 2.4 mV from the kit's A_VT of 3.36 mV um |
| tail nfet | 100 / 0.5 | the first sizing's current (W 120) at the 1.2x vbn, shared by two phases |
| load pfet_01v8_lvt diode | 4 / 0.35 | sets the stage's swing, 0.45 to 1.81 V |
| load pfet_01v8_lvt cross-coupled | 2.4 / 0.35 | 0.6 of the diode for gain |
| inverter nfet and pfet | 2 / 0.3 | twice the minimum length, less trip spread |
| tie nfet and pfet | 0.42 and 0.84 / 0.15 | holds x and y complementary |
| output nfet and pfet | 1 and 2 / 0.15 | equal edges into the phase buffer input |

One stage for both phases of a pair doubles the current of each stage at the same power. The stage's timing spread is set by how fast its outputs slew through the thresholds of its loads and inverters, not by the pair's offset, so the current matters more than the device areas (see the note on first-stage mismatch). At 800 MHz the stage's outputs cross at 0.95 V about 90 ps after the ring nodes cross, but the inverters and their tie switch only 90 to 160 ps later, when the falling output has reached about 0.5 V and slews slowly. Most of the first stage's spread arises there. Converters meant to switch at the crossing of oa and ob were tried in a third attempt (a self-biased complementary amplifier per phase, a second pair into a cross-coupled inverter pair, and inverters with their trip near the crossing), and none of them switched at the crossing. The best of them in a sine-driven deck did worse than this stage in the ring (see the note on first-stage mismatch). The cell has 140 transistors, 56 MIM capacitors and 24 resistors.

## Ports

| cell | ports, in order |
|---|---|
| ring | `vctl vbn band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss` |
| replica_bias | `vctl vbn vdd vss` |

Frequency falls as vctl rises. band[2:0] is a binary code, 0 fastest and 7 slowest, and must be CMOS 0/vdd.

## Band bank

Every ring node carries 1, 2 and 4 unit MIM capacitors for band0, band1 and band2, each group switched to vss by an nfet scaled with its capacitance. The band bits are buffered by two inverters inside the cell. Each bottom plate returns to the mean of its own ring node through a 0.5 MOhm res_xhigh_po. An off plate therefore follows its node's swing about the node's level, and its switch's drain stays between about vctl and vdd. While a bit is on, its resistor draws about 2.5 uA from the node. The resistors come last in the cell, after the first stages, so that a mismatch sample draws the same deviations for the ring and first-stage devices as before they were added. After a code step that turns a bit off, allow about 40 ns for its plates to settle (the note on floating band plates). The schematic has no wire capacitors, because ideal capacitors fail LVS. A bench that simulates the schematic therefore sees no wiring on the ring, and the drawn ring's extraction supplies it (see Layout).

## Start-up

The amplifier's tail does not depend on vbn. With vbn at 0 V the replica output sits at vdd, so the pair steers all of its tail current into vbn and vbn rises. No separate start-up circuit is needed.

The ring itself only starts from noise, so every testbench kicks all eight ring nodes with `.ic` as one snapshot of the oscillation. The band plates are not kicked, because they start at their nodes' levels through their resistors. With the floating plates of earlier cuts, a kick of one pair alone left that pair's plates at another level and skewed its phases by more than 1 ps for longer than the run. That case has not been run again with the resistors.

## Layout

`layout/ring.py` draws the cell `ring` from the kit's layers with klayout.db and writes `build/layout/ring.gds`. The four delay cells sit side by side at the bottom left, the four first stages to their right and the three band bit buffers at the right end. Above them a bus runs the full width, and the band bank stands above the bus with one column for each ring node. The picture is `doc/plots/ring_layout.png`, written by `layout/plot.py` from the GDS of commit 69708b7 (`make layout`, then `/opt/eda/bin/python3 layout/plot.py`).

Each delay cell is one geometry, drawn four times, and its right half is the mirror image of its left half. The pair is the top row, flipped so that its gates face the bus, then come the loads and, at the bottom, the tail of four 40 µm fingers with p-taps as tall as the tail. The first stages are built the same way from five rows (pair, pfet_01v8_lvt loads, pfets, nfets, tail). Under each row a channel holds met2 tracks for the pins from above over tracks for the pins from below, and met3 risers join a net's tracks. A net and its mirror image share one track row wherever their tracks do not overlap, the left net on the left. Pairs that overlap (oa and ob under the loads, x and y under the pfets and nfets) take the top two rows of their side of the channel, and x and y swap rows between the two channels they share. The supplies and vbn leave every block on risers to three met4 straps below the blocks, which carry the vdd, vss and vbn labels.

The band bank's columns hold the nodes n5, n4, n1, n3, n7, n6, n2 and n0 from left to right, the order that gave the smallest ring node spread in the extraction, because the columns' bus stubs fall between the core's stubs at different distances. Each column holds its node's three plates (1, 2 and 4 units of 2.8 µm), each with its switch and a p-tap beside it. The plate resistor is folded once, so both of its heads sit next to its switch (see the note on the plate resistors). The top plates are joined by a met4 spine down to the bus. The bank and vss tracks of each band bit run across all eight columns to the band bit buffers.

### Keeping the nodes alike

Every ring node is a copy of one geometry. Its bus track (met2 at its minimum width of 0.14 µm) runs the whole width of the bus between two vss shields, so every track has the same length and the same neighbours. The stubs into the bus (the driving cell's met3 riser, the next cell's pair gate on met1, the first stage's pair gate on met1, and the band column's met1 and met3 stubs) all cross the whole bus, so each node crosses every other node's track the same number of times. Each node is driven from one side of one delay cell and feeds one side of the next, and the two sides are mirror images. The first stages are copies too, with oa, x and ph(k+4) on the left and their mirror images ob, y and ph(k) on the right. The phase outputs leave on met3 risers to the bottom edge, where the ph0 to ph7 labels are placed. The four tails share the vss track of the delay cells' tail channel, which runs through all four cells, and every cell has the same two vss risers to the vss strap. A vss riser stands 2 µm outside each end delay cell, where a neighbouring cell's node riser would be, so n3 and n4 see the same riser beside them as the other nodes.

### Building and checking

| step | command |
|---|---|
| draw | `make layout` |
| DRC and LVS | `signoff run signoff/ring.toml --only drc,lvs` |
| extract | `signoff extract signoff/ring.toml ring` (writes `build/extracted/ring.spice`) |
| node check | `python3 layout/node_caps.py build/extracted/ring.spice` |
| sign-off | `signoff run signoff/ring.toml` |

`make layout` also checks the drawing for nets that touch on one conductor and exits non-zero when it finds one. The node check adds up the wiring capacitance of each node from the extraction, coupling included, and prints the largest difference in each group (ring nodes, oa/ob, x/y, phases). It fails when a difference exceeds 1 fF, when a node is missing or when a capacitor line cannot be read. `signoff/ring.toml` judges DRC, LVS and `range_high` on the extraction. Its bench, `osc`, lists only `ring`, and the benches then take the other cells from `spice/`.

### Results

The figures below come from the drawing of commit 37b29cb, with the loads at 8.06 um and the first-stage tails at 100 um. `make layout`, `signoff run signoff/ring.toml --only drc,lvs`, `signoff extract signoff/ring.toml ring` and the node check made them.

| item | value |
|---|---|
| area (`ring.area_um2`) | 11,938 µm² |
| DRC, KLayout deck and Magic's full rules | no errors |
| LVS | match |
| extracted devices | 164 transistors, 56 MIM capacitors, 24 resistors |
| wiring on each ring node | 47.99 to 48.37 fF |

The extraction has 24 transistors more than the schematic, because the delay cells' tails and the first stages' tails are drawn as four fingers each.

| group | largest difference (fF) | limit (fF) |
|---|---|---|
| ring nodes | 0.38 (n3 to n5) | 1.0 |
| oa/ob | 0.27 (oa0 to ob0) | 1.0 |
| x/y | 0.24 (x0 to y0) | 1.0 |
| phases | 0.04 (ph5 to ph3) | 1.0 |

The four copies of each first-stage net agree within 0.05 fF. The ob nets carry 0.27 fF more than the oa nets, and y 0.24 fF more than x, through the rows that each stacked pair shares. The ring node spread comes from the band bank's stubs, which lie at different distances from the core's stubs on the bus. In commit eebd1e7 the ring nodes carried 49.9 to 51.0 fF each, and the groups differed by 1.04, 1.25, 1.24 and 0.67 fF (see the note "Ring layout: mirror-image nets on stacked tracks"). The minimum-width node tracks take about 2.5 fF off each node. A wider bus pitch was tried in the extraction and kept no gain, because the longer stubs make up for the wider gaps: at 1.6 µm the nodes carried about the same and the spread grew to 0.60 fF, and at 2.0 µm they carried 0.6 fF more with a spread of 0.82 fF. The pitch therefore stays at 1.2 µm. Of the 48.1 fF on n0, 24.4 fF goes to vss (bus shields and substrate), 8.7 fF to its own band plates and 4.2 fF to vdd. The README gives `range_high` on the extraction at the three corners, from the CI run.

## Testbenches

| testbench | what it measures |
|---|---|
| `benches/dev/ring_phases.py phases` | the eight intervals at the ring nodes, the first-stage outputs and the phase buffer outputs, over mismatch seeds, with the chip's phase load |
| `benches/dev/ring_phases.py range` | f of every band at vmid - 0.3 V, vmid and vmid + 0.3 V at one corner |
| `benches/dev/ring_offset.py` | the first-stage input-referred offset over mismatch seeds, by DC sweeps, where oa meets ob and where each phase switches |
| `benches/dev/ring_converter.py` | first-stage converters driven from ideal ring-node sines, over mismatch seeds, with one device group at a time free of mismatch |
| `benches/blocks/osc_tb.sp` | tuning, K_vco, replica accuracy and loop, phase intervals, power and start-up at typical |

`ring_phases.py phases` loads each pair with the phase buffer (`spice/phase_buffer.spice`, trim code 0) and each final phase with four `sky130_fd_sc_hd__dfxtp_2` clock pins, 50 fF of wire and a divider input (inverter nfet W 0.5, pfet W 1, L 0.15 um, driving an inverter nfet W 1, pfet W 2). vctl comes from a source through 1 kOhm. Intervals are taken between successive rising edges of ph0 to ph7 and back to ph0 (at vdd/2, or at the differential crossing for the ring nodes), less one eighth of the measured period, averaged over the periods from 12 to 24 ns. It uses trap, KLU and a 25 ps maximum step. The range runs replace the phase buffers by their input inverters, which the first-stage buffers isolate from the ring. A run writes its decks and waveforms to `build/ring/TAG/`, for example:

    python3 benches/dev/ring_phases.py phases --tag final --seeds 1-10 --band 2 --vctl 0.79
    python3 benches/dev/ring_phases.py range --tag slow --corner slow --stop 26e-9 --start 10e-9

`osc_tb.sp` runs from a folder that holds the project's `.spiceinit` (`python3 scripts/run_blocks.py osc` does this in `build/blocks/`). Its phases drive stand-ins for the phase buffer input inverter (pfet W 1.6, nfet W 0.615, L 0.15 um) with 10 fF. The deck ends with `any_run_failed = 0` when every measurement succeeded.

## Results

Phase spacing at 800 MHz over mismatch seeds 1 to 10 (`ring_phases.py phases`, tag `t3_final`, tt, 1.8 V, 27 C, band 2, vctl 0.790 V, 25 ps step, 795 to 803 MHz), 80 intervals at each place:

| place | rms interval error | worst interval error |
|---|---|---|
| ring nodes (differential crossings) | 1.43 ps | 3.60 ps |
| first-stage outputs ph0 to ph7 | 3.37 ps | 8.65 ps |
| phase buffer outputs (trim code 0) | 3.98 ps | 10.6 ps |

The phase buffer outputs were taken with the phase buffer netlist as it stood at the time of the run, at trim code 0, with its bias input fed 5 uA from a bench source. The same deck with the phase buffer of the second attempt's runs (tag `final`) gave 1.41, 3.25 and 15.4 ps rms. Without mismatch (the kit's tt section) the same deck gives at most 0.23 ps at the ring nodes, 0.34 ps at the first-stage outputs and 0.32 ps at the phase buffer outputs. Seed 1 rerun at a 5 ps maximum step moved no interval by more than 0.17 ps and the frequency by 0.2%.

The first stage's input-referred offset, where oa meets ob in a DC sweep of its differential input about 1.25 V with vbn from the replica at vctl 0.79 V, has a sigma of 4.3 mV and a worst value of 11.8 mV over 80 stages (`ring_offset.py`, seeds 1 to 10, each of the four buffer blocks twice a seed). The pair alone accounts for 2.4 mV, and the lvt loads for the rest. A rerun with the present tree gave the same 4.30 mV and 11.8 mV.

Supply current at 800 MHz in the same runs: the ring with its first-stage buffers draws 3.87 to 4.01 mA (3.95 mA on average) and the replica 0.15 mA, which gives 7.38 mW in all. `osc_tb.sp` gives 0.18 mA for the replica without mismatch.

The results below predate the plate resistors, which slow every band by 0.8 to 2.9% at typical (the note on floating band plates gives the band plan with them). Range within the control window (`ring_phases.py range --stop 26e-9 --start 10e-9`, tags `t3_start_typical`, `t3_start_slow` and `t3_start_fast`, one run per point, phase buffers replaced by their input inverters). Points too slow for the run's measuring window were counted from 3 ns on. K_vco comes from points 20 mV apart around 800 MHz (tags `t3_k_typical`, `t3_k_slow` and `t3_k_fast`):

| corner | vmid | band 0, vmid - 0.3 V | band 0, vmid | band 7, vmid | band 7, vmid + 0.3 V | smallest overlap | band for 800 MHz | vctl for 800 MHz | K_vco at 800 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.750 V | 1610 MHz | 1075 MHz | 542 MHz | 269 MHz | 170% | 2 | 0.789 V | -1.46 GHz/V |
| ss, 1.71 V, 125 C, high R and C | 0.715 V | 1243 MHz | 838 MHz | 396 MHz | 207 MHz | 149% | 0 | 0.743 V | -1.39 GHz/V |
| ff, 1.89 V, -40 C, low R and C | 0.819 V | 2072 MHz | 1402 MHz | 758 MHz | 373 MHz | 173% | 6 | 0.831 V | -1.41 GHz/V |

Every corner covers 500 to 800 MHz inside the window. The band for 800 MHz is the faster of the two bands around it at vmid, as the band search chooses, and its vctl lies 0.01 to 0.04 V above vmid. The top of the range at the slow corner (1243 MHz) is where the first cut had it (1235 MHz).

The same 72 runs check the start. Each starts from the operating point at its vctl with the eight ring nodes kicked as one snapshot (the shares of vdd that `eggtap/characterise.py` kicks with), and every band at vmid - 0.3 V, vmid and vmid + 0.3 V oscillated at every corner. The smallest differential swing of n0 against n4 over the last 5 ns was 1.15 V (ss, band 7, vmid + 0.3 V).

Typical corner, `osc_tb.sp` (first-stage outputs into phase buffer input stand-ins, no mismatch):

| figure | value |
|---|---|
| f at vctl 0.45, 0.75 and 1.05 V, band 0 | 1619, 1081 and 532 MHz |
| f at vctl 0.45, 0.75 and 1.05 V, band 7 | 821, 542 and 270 MHz |
| smallest overlap of adjacent bands | 169% |
| 800 MHz point nearest vctl 0.75 V | band 3, vctl 0.731 V |
| K_vco there | -1.31 GHz/V |
| phase intervals there | 156.15 to 156.47 ps (spread 0.32 ps) |
| ph0 duty there | 54.3% |
| ring and buffers supply current there | 4.48 mA |
| replica_bias supply current | 0.178 mA |
| replica output error, vctl 0.4 to 1.3 V | 5.0 mV at most |
| replica loop, vctl to replica output | -0.02 dB peaking, 30 MHz bandwidth |
| highest free-running frequency (band 0, vctl 0.4 V) | 1700 MHz |
| vbn error after a start from 0 V | -56 mV at 100 ns, 0.0 mV at 300 ns |

The testbench judges vbn at 300 ns, because the sequencer waits 256 reference cycles before the band search.

## Known limits

- The phase spacing misses its budgets. The ring nodes give 1.43 ps rms against 1.0 ps, and the first-stage outputs 3.37 ps rms and 8.65 ps worst, where ring and first stage together may take 1.4 ps. The worst first-stage interval alone is already over the 8 ps of the specification's spacing row, and the phase buffer outputs reach 10.6 ps, so that row is not met. The first stage's spread comes from the lvt loads and the inverter thresholds on a node that slews at only a few mV/ps. A third attempt with converters meant to switch at the crossing of oa and ob found none that did, and the best of them in a sine-driven deck did worse in the ring (see the note on first-stage mismatch). Even the crossing alone spreads by about 0.9 ps an interval in a sine-driven deck, mostly from the pair, whose size the range holds. The ring nodes were not brought to 1.0 ps either.
- The first stage's input-referred offset sigma is 4.3 mV against a target of 3 mV.
- The phase buffer outputs showed 3.98 ps rms and 10.6 ps worst with the phase buffer netlist as it stood at the time of the run, and 15.4 ps rms with the one before it.
- Four first-stage stages serve the eight phases, where the plan has eight. The ports are unchanged.
- The power of about 7.4 mW holds in band 2 at vctl 0.790 V, where the band search puts 800 MHz. In band 3 at vctl 0.732 V (the testbench's own choice) the ring and buffers draw 4.49 mA, because the current rises as vctl falls.
- The replica loop's bandwidth fell from 187 MHz to 30 MHz because vbn now carries 5.6 pF of tail gates. It adds a pole above the loop's bandwidth that the loop model does not contain.
- Range and gain at the slow and fast corners come from single runs with the phase buffers replaced by their input inverters, and with vctl forced from a source. No mismatch was run at those corners, and the first-stage duty cycle was measured only at typical (54.3% at 800 MHz in band 3).
- Band 0 at vctl 0.519 V reaches 2.07 GHz at ff. The divider must either reach this or the logic must keep vctl away from the bottom of its window in band 0.
- The extracted ring will run at 0.45 to 0.8 of the schematic's speed. At the slow corner, band 0 gives 1243 MHz at the bottom of the window and 838 MHz at vmid.
