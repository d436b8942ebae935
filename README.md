# EGGTAP

EGGTAP is the eight-phase receive clock PLL of a four-lane 1.6 Gb/s serial receiver on SKY130 at 1.8 V. One integer-N charge-pump loop multiplies a 50 MHz reference by N = 10 to 16 and delivers eight phases of 500 to 800 MHz, 156.25 ps apart at 800 MHz, to the lanes' samplers for 4x oversampling. Its charge pump holds the UP current equal to the DN current across the control window with a replica branch and an amplifier. A four-stage differential ring of symmetric-load cells, biased by a replica bias, is tuned coarsely by a 3-bit switched-capacitor band bank and finely by the control voltage. Four differential first stages turn each complementary pair of ring nodes into a pair of CMOS phases, and a phase buffer on each pair trims the pair's balance and its common duty cycle. One duty detector compares a pair's two phases, or one phase with a 50% reference, for the logic's trim search.

```
ref_clk ─► ref buffer ─► PFD ─► charge pump ─► loop filter ──vctl──► replica bias ─vbn─┐
                          ▲     (replica + amp)  (R, C1, C2, preset)                     ▼
                          │                                                ring, band bank, first stages
                          │                                                         │ 8 phases (4 pairs)
                      divider ◄── phase 0 (phases 1 to 7 carry matched dummies) ◄─ phase buffers (balance, common trim) ─► phase[7:0]
                  (TSPC 2/3 + static counter)                                       │
                                                                           duty detector (pair or 50% reference)
logic (ref_clk): sequencer, band search, duty trim, lock detect, registers ◄───────┘
```

## Results

The ring (its delay cells, band bank and first-stage buffers) is drawn by `layout/ring.py` and every bench simulates its extraction, capacitance only with coupling, through the ring's `layout` key in `signoff/eggtap.toml`. The other blocks are simulated from their schematics with estimated wire loads, and the model is fed by those runs at the same corner. signoff's own report calls every row of `eggtap.toml` "met on the schematic", because not every block is drawn. Unless a row says otherwise, every figure comes from the CI run of commit 35d4a18 (`.ci/run` in a fresh clone with an empty HOME on this machine), which runs `signoff run` on both configurations at the typical corner (tt, 1.8 V, 27 C), the slow corner (ss, 1.71 V, 125 C, high R and C) and the fast corner (ff, 1.89 V, -40 C, low R and C), with ten mismatch samples at typical. The whole run took 2207 s (37 minutes). In `eggtap.toml` the spec group took 1705 s and passed 20 of 26 items, every failed item being on the pending list, and the planted faults passed, 3 of 3 in 276 s. `ring.toml` ended in SIGNOFF PASS: DRC with no errors in the kit's KLayout deck and Magic's full rules, an LVS match, `range_high` met at three corners on the extracted ring alone, and the planted open band switch gate caught by LVS. The last line of `eggtap.toml` read SIGNOFF OPEN, so the project is not signed off. The CI run of commit 99015ba, whose only change to what runs is the band of the tuning points beside each band search, gave the same figures to the last digit in both configurations (`values.csv`) and took 1996 s (33 minutes): the spec group 1479 s and the planted faults 304 s.

| figure | typical | slow | fast | limit | bench, source |
|---|---|---|---|---|---|
| ring area (`ring.area_um2`) | 11,938 µm² | | | | signoff, drawn ring |
| largest node-capacitance difference: ring nodes, oa/ob, x/y, phases (fF) | 0.38, 0.27, 0.24, 0.04 | | | at most 1 (project check) | `layout/node_caps.py`, extraction of commit 37b29cb |
| lowest frequency in the window (MHz) | 252 | 198 | 343 | at most 500 | osc, extraction |
| highest frequency in the window (MHz) | 1261 | 967 | 1632 | at least 800 | osc, extraction (the same figures in `ring.toml`) |
| smallest overlap of adjacent bands (%) | 166 | 143 | 172 | at least 5 | osc, extraction |
| bands 0 and 1 at vmid (MHz) | 866, 796 | 680, 619 | 1124, 1045 | | osc, extraction |
| ring deck against the oscillator deck, bands 0 and 7 at vmid (%) | 0.000 | 0.011 | 0.000 | at most 0.2 (project row) | osc, extraction |
| band for 800 MHz by the logic's search, vctl there (V) | 0, 0.796 | 0, 0.598 | 4, 0.839 | | loop, extraction |
| K_vco at 800 MHz (GHz/V) | -1.44 | -1.03 | -1.42 | | pump, extraction (line through two tuning points) |
| static phase error across the window (ps) | -1.3 to +1.1 | -1.2 to +3.9 | -1.6 to +0.2 | -40 to 40 | pump, schematic pump on the extraction's gain |
| static phase error, ten mismatch samples (ps) | -15.1 to +19.5 | | | -40 to 40 | pump, schematic |
| reference spur at 800 MHz (dBc) | -98.7 | -102.1 | -101.7 | at most -35 | pump, schematic pump on the extraction's gain |
| PFD and pump gain times the filter's R (V) | 0.103 | 0.101 | 0.110 | | pump, schematic |
| gates that the ring and the replica bias put on vctl (fF) | 161.8 | 160.8 | 163.1 | | pump, extraction |
| ring's lag behind vctl over N = 10 and 16 (ns) | 6.34 to 7.05 | 8.78 to 9.40 | 4.63 to 5.55 | | model bench, extraction |
| closed-loop bandwidth over N = 10 to 16 (MHz) | 2.32 to 2.51 | 1.61 to 2.32 | 2.59 to 3.53 | 1.2 to 5 | model, fed by the extraction |
| phase margin over N = 10 to 16 (deg) | 57.1 to 57.5 | 58.6 to 59.1 | 54.3 to 55.4 | at least 50 | model, fed by the extraction |
| relock after a one-code band write in READY (reference cycles) | 159 to 180 | 232 to 290 | 153 to 166 | at most 150, stretch, missed | model, the logic's bench in Icarus on the corner's values |
| logic bench against the corner's model (failed cases) | 0 | 0 | 0 | 0 | model, logic in Icarus |
| divider miscounts over N = 10 to 16, at the ring's top frequency | 0 at 1261 MHz | 0 at 967 MHz | 0 at 1634 MHz | 0 | divider, extraction |
| phase spacing error, ten samples, worst (ps) | 13.92 | | | -8 to 8, missed | phases, extraction |
| ring-node and first-stage spacing error, ten samples, worst (ps) | 3.88, 12.06 | | | | phases, extraction |
| duty after trim, ten samples (%) | 49.40 to 50.62 | | | 48 to 52 | duty, extraction and logic in Icarus |
| duty after trim at the corners (%) | 49.69 to 50.21 | 50.12 to 50.24 | 50.29 to 50.39 | 48 to 52 (project row) | duty, extraction and logic in Icarus |
| detector trip, pair and single-ended modes (% of duty) | +0.32, +0.65 | +0.20, +0.45 | +0.01, +0.68 | | duty, schematic detector on the extraction |
| lock, first reference cycle from which every later error stays within 40 ps, with 20 cycles or more after it, started at the 800 MHz lock point's band and vctl with the reference 1 ns ahead. Released from vmid, as the sequencer does, the loop takes longer: in the relock row's model runs LOCK releases it from vmid 97 cycles after the band write, and it locks 62 to 83 (typical), 135 to 193 (slow) and 56 to 69 (fast) cycles after that release (the relock row's figures less those 97), so at slow it fails to lock within 100 cycles of the release | 45 | 63 | 39 | at most 100 | loop, settling run fitted to the extraction; from vmid, model, the logic's bench in Icarus on the corner's values |
| largest error after lock (ps) | 35.3 | 37.1 | 34.2 | | loop, settling run |
| phase-0 edges in each divider period of the ten transistor edges | 16 | 16 | 16 | 16 | loop, loop deck with the extraction |
| error reduction over the ten transistor edges, vctl falling at the first | 96% | 72% | 100% | falls | loop, loop deck with the extraction |
| transistors' frequency after the start-up drift less the fit at the lock point (MHz) | -0.118 | -0.176 | -0.077 | | loop, loop deck with the extraction |
| model against the ten transistor edges and the settling run, 1 ns start (% of the start) | 3.5, 0.8 | 1.9, 0.8 | 2.9, 1.6 | at most 20 | loop |
| model against the settling run from 50 ps (% of the start) | 11.6 | 5.8 | 17.2 | at most 20 (project row) | loop |
| supply power at the lock point, full sampler flip-flops (mW) | 13.425 | | | at most 13.5 | loop, extraction |
| logic bench (31 cases) and reset test (failures, unknown outputs) | 0, 0 | | | 0, 0 | logic, Icarus |

The phase spacing of each sample at the outputs is, in the same run, 7.49, 4.01, 9.49, 10.84, 13.92, 13.09, 5.08, 11.51, 8.76 and 12.88 ps (samples 1 to 10), so 7 of ten samples miss the ±8 ps row, against 5 of ten on the schematic (11.01 ps worst, CI run of commit a3ee7e4). The first stages' spread grew most (12.06 ps worst against 9.77 ps): the extraction puts 8.6 to 13 fF of wiring on their x, y and phase nodes, which slows the edges where their thresholds spread, and their tails now carry the first sizing's current at a lock point 0.02 V higher. The spacing after trim in the duty bench reaches 14.8 ps in sample 3. Without mismatch the extraction gives at most 0.51 ps at the ring nodes, 2.45 ps at the first stages and 1.53 ps at the outputs (`signoff sim signoff/eggtap.toml phases --corner typical --samples 0` on commit 35d4a18 with the lock point's tuning on band 0).

The power row holds with 0.075 mW to spare, and only while the search ends on band 0 at typical. Band 1 runs at 796 MHz at vmid, a count of 63.7 against the 64 above which the search may keep it, and a lock in band 1 near vmid would draw about 0.7 mW more (the note on the drawn ring's power, which gives six sizings). The lock point at slow sits at 0.598 V, 0.12 V below vmid and 0.18 V above the bottom of the window, with a fourth count of 54.4 at N = 16 against the logic's lower limit of 48.

Every tuning curve and band search runs on the ring deck: the bias cell, the replica bias, the ring and each phase buffer's input stage, read from the phase buffer's netlist (`eggtap/loads.py`). The osc bench runs bands 0 and 7 at vmid on the ring deck and the oscillator deck at a 5 ps step at every corner and prints the difference, which the project's row `ring_deck` holds to 0.2%. The ring's lag runs on the ring deck with pair 0's whole phase buffer, and the loop's settled lock point is moved onto the oscillator deck by one run there. The loop's ten transistor edges run on the loop deck: the chip with the duty detector, held off in every loop run, cut to its devices on the phase pins, and the four lanes' clock-input devices lumped into one instance on each phase. The divider bench drives the divider from phase 0 of the ring deck with pair 0's whole phase buffer, the ring in band 0 at the fast end of the window, and steps nsel through every ratio in one run (the divider's guide).

The sampler load of every bench is the kit's `dfxtp_2` cut to its clock-input devices, read from the kit's netlist (`eggtap/loads.py`). `make sampler-load` drives a phase buffer at 800 MHz at typical with the full flip-flops and with the cut load side by side: the delay differs by 0.001 ps (rise) and 0.000 ps (fall), and the 20-80% edge by -0.017% and -0.005%, against 0.5 ps and 2% (run of the cells of commit 3c9c6b1, outside CI; the phase buffer's main path has not changed since). The power row keeps the full flip-flops.

### The detector's decisions on transistors

`make duty-decisions` ran once at typical on commit 0c4c1e4, on the schematic before the ring was drawn, outside CI: the duty bench's own flow up to the RTL's search, then the duty detector on the real ring and phase buffers at each pair's final codes and one code each side, read on the third reference edge as the logic reads it. The search ended at balance +1 and common -1 on every pair. Of the 24 decisions, 21 agree with the search's model. Balance code 0 of pairs 0 and 1 decides 1 on transistors (pair differences of +0.021% and +0.005%) where the model decides 0, and common code -1 of pair 0 decides 0 where the model's input lies 0.002% above its trip. So the mode 0 trip on the real phases lies between -0.04% and +0.01%, against the +0.32% that the duty bench measures on its stand-in buffer, and the balance search ends one code high, which leaves each pair 0.35% to 0.39% apart instead of within 0.05%. The mode 1 trip lies between +0.53% and +0.83%, which holds the bench's +0.654%. The run took 4427 s of CPU and 22 minutes of wall time in two bench runs of 702 s and 615 s. With `--half` (commit 45f0071) the same 24 decisions repeated and all 8 rounding steps decided the other way from the model. The duty detector's guide gives every decision, and the pending row `finding_duty_trip_stand_in` keeps the disagreement open.

### The whole-deck lock run

`make lock-full` ran once at typical on commit 2574e38, on the schematic before the ring was drawn, outside CI: the whole transistor deck for 130 reference cycles from a 1 ns phase error at N = 16. It locked after 53 reference cycles, with a largest error of 38.2 ps after lock, 16 phase-0 edges in every divider period, vctl falling at the first edge (-3.88 mV) and 13.20 mW of supply power. The main run took 7430 s of CPU (7819 s for the bench) and about 2 hours 16 minutes of wall time on a shared machine. The model of that commit, which had no ring lag yet, differed from the transistor edges by at most 148.5 ps (at edge 17), 14.8% of the start, over the first 60 edges and over all 131 (the second figure computed from that run's own outputs with the bench's `agreement` over every edge, which the bench now prints as `agreement_all_edges_pct`). The trim legs of the phase buffer changed after that commit, and its main signal path and the ring did not.

![Lock transient at typical on the whole transistor deck](doc/plots/lock_full_typical.png)

`make lock`, run as a new user would on the schematic (a fresh clone of commit 052f5d0, an empty HOME), took 12 minutes 26 seconds, met the lock at 47 cycles and wrote `doc/plots/lock_typical.png`, which is the plot below.

![Lock transient at typical, settling run](doc/plots/lock_typical.png)

### The drawn ring

`layout/ring.py` draws the ring from the kit's layers with klayout.db, because the kit's PCells need a package that the machine's klayout lacks. The delay cells and the first stages sit side by side below a shielded bus that carries the eight ring nodes the full width, and the band bank stands above the bus with one column for each node. Every ring node, first-stage net and phase route is drawn as a copy of one geometry or its mirror image, and the node check in `layout/node_caps.py` holds each group within 1 fF on the extraction. The ring's guide describes the floorplan and the checks. The drawn ring runs at about 0.71 of the schematic's speed, so its lvt loads and the replica's loads are 1.2 times the first sizing (the notes on the drawn ring's speed and power).

![The drawn ring](doc/plots/ring_layout.png)

### Cost of the benches

CPU seconds of each bench run on the extraction in the CI run of commit 35d4a18 (ngspice's own CPU of every deck, as each bench prints it, and as `cpu.tsv` in each run folder gives deck by deck), with its wall time in seconds in brackets (from the first to the last file of its run folder), while eight runs and their side-by-side decks shared the eight cores. The schematic's CPU, after the slash, comes from `signoff run signoff/eggtap.toml -D ring_layout= --only spec`, run once on the same commit and machine right after CI, which simulates the ring's schematic (with the drawn ring's sizes and no wire estimates) in every bench.

| bench | typical | slow | fast | mismatch samples |
|---|---|---|---|---|
| osc | 341 / 235 (558) | 355 / 228 (466) | 388 / 283 (528) | |
| pump | 239 / 175 (416) | 236 / 173 (403) | 235 / 183 (166) | 66 to 91 / 53 to 60 (58 to 121) |
| model | 526 / 390 (285) | 473 / 319 (283) | 554 / 374 (313) | |
| phases | | | | 105 to 148 / 82 to 91 (128 to 165) |
| duty | 253 / 199 (176) | 223 / 181 (160) | 321 / 249 (221) | 287 to 323 / 212 to 240 (285 to 479) |
| divider | 267 / 170 (639) | 284 / 167 (655) | 283 / 189 (652) | |
| loop | 1015 / 838 (491) | 743 / 662 (396) | 1092 / 913 (615) | |

The whole CI run took 37 minutes (2207 s) on this machine, within the project's own bound of 90 minutes on the machine where it runs: the spec group of `eggtap.toml` 1705 s, its planted faults 276 s, `ring.toml` (DRC, LVS, extraction, the osc bench at three corners and its fault) about 3 minutes, and the installs and the project's tests the rest. No bench run passed 20 minutes (longest 655 s, the divider at slow). The benches' decks took 12,963 s of CPU on the extraction against 9,653 s on the schematic, 1.34 times, a little over a third more. The schematic run ended its model bench at fast with an error and printed no figure there (its N = 10 fourth count lay outside the logic's limits), so that run's total leaves out one model run; without the model bench at fast the ratio is 1.34 too. The same schematic run counted 3 miscounts in the divider at its fast top of 2330 MHz. Neither is a row of the product, whose ring is the drawn one. The extraction raises most the benches whose decks are mostly ring (divider 1.59, phases 1.52, osc 1.45) and least the loop bench (1.18). After that run, the tuning points that run beside each lock point's band search were moved to the band that the search ends on with the drawn ring (band 0 at typical, band 4 at fast), because the old guesses (bands 2 and 6) ran a second set of points for nothing in every lock point at those corners. The CI run of commit a3ee7e4, on the schematic and on another machine, took 66 minutes with the spec group's decks at 21,471 s of CPU, so machines of one kind can differ by more than the extraction does.

signoff runs eight bench runs at once, and each bench runs its independent decks side by side, with at most 20 decks at once on the machine (`eggtap.ngspice.deck_slot`), because 96 decks at once ran it out of memory in the first CI run of commit 13ec098. Every deck runs at a niceness 10 above its bench, apart from the loop bench's chain to its ten-edge transistor run, the loop bench's side jobs and every deck of the model bench, which keep the bench's own priority (`eggtap.ngspice.foreground`). The note on the loop deck gives where the loop bench's time goes.

## What the runs do not cover

- Only the ring is drawn. The other blocks are simulated from their schematics with estimated wire loads, and the extraction holds capacitance only, with no wire resistance.
- `make duty-decisions`, `make lock-full`, `make lock`, `make band-step`, `make duty-responses` and `make sampler-load` were not run again on the extraction, so their figures are the schematic's.
- The power row holds by 0.075 mW at typical, and only while the band search ends on band 0 there, where band 1's count at vmid is 63.7 against 64. The ring nodes carry about 48 fF of wiring each, half of it to the bus shields, and a drawing with less wiring on them is what would widen both margins (the note on the drawn ring's power).
- The phase spacing row misses at the final phases: seven of ten samples are outside ±8 ps on the extraction (13.92 ps worst), and the first stages (12.06 ps worst) and the phase buffers are both above their shares of the budget under mismatch (the ring's and the phase buffer's notes give each attempt).
- The detector's trip points in the duty bench are taken with pair 0 selected on a stand-in phase buffer, which draws its own mismatch, and the other pairs' mux gates are taken to trip alike. On the real phases at typical every pair's mode 0 trip lies between -0.04% and +0.01%, against the bench's +0.32%, so the balance search ends one code high on every pair (below, the detector's decisions on transistors). Each pair's own trip in the duty bench would cost about 520 s of CPU a run, and is not built.
- The trim search's decisions on transistors disagree with the search's model in 3 of 24 cases at the final codes and one code each side, and in all 8 rounding steps, at typical (`make duty-decisions`). No mismatch sample of them has been run.
- The logic has not been through the OpenROAD flow, so slack, routing and the logic's power are not known (149 flip-flops in a generic synthesis).
- The jitter budget, the crossings of the corners and the datasheet are not built yet.
- With the present detector's step response at typical, the copy of the RTL patched to read `cmp` on the second edge ends on the RTL's own code for pair 0 and misses pair 2 alone on a level 0.004 of a code below the trip, so the read-edge case is a listed miss of `tests/logic/test_trim_search.py`. The case on the slow corner's measured 8-code step catches that fault.
- At slow an 8-code trim step reaches 0.852 of its change at the edge where the next trial decides, against 0.910 in the duty bench's stand-in response, and the averager's own movement after `det_en`, `sel` and `mode` changes is not in the bench's averager (the note on the detector's response at slow). The first trial of each search is read on the fourth edge for it.
- The relock stretch row misses at every corner (153 to 290 reference cycles against 150): the fourth count in BAND holds the loop for 96 cycles before LOCK releases it from vmid (the note on the relock sequence).
- The model's window runs to the pump's 1% compliance points (0.248 to 1.337 V at typical), wider than the 0.3 V either side of vmid over which the pump bench runs the static phase error, and the pulsed charge there has not been run.

## Commands

You need the tools that the machine provides: ngspice, Icarus Verilog, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`, which draws the ring), the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. The project is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`, so the project is not signed off. `make help` lists the targets.

| command | what it does |
|---|---|
| `make lock` | the main job, the lock run at typical in the two-run form, with the plot `doc/plots/lock_typical.png`; it fails when the lock row is not met |
| `make test` | the project's tests, then `signoff run` on each configuration in `signoff/` (`eggtap.toml` and `ring.toml`), then the pending list |
| `make layout` | draws the ring with `layout/ring.py` into `build/layout/ring.gds`; every bench and `make signoff` draw it first |
| `make osc`, `make pump`, `make phases`, `make duty`, `make divider`, `make model`, `make loop` | one bench at one corner without mismatch samples (`CORNER=typical`, `slow` or `fast`), on the ring's extraction |
| `make logic` | the logic's reset test and its cocotb bench against the loop model |
| `make duty-decisions` | the duty detector's decisions on transistors at typical at each pair's final codes and one code each side, in two runs of the duty bench (about 22 minutes in all); it fails on any disagreement with the search's model |
| `make lock-full` | the lock run on the whole transistor deck for 130 reference cycles, bench `loop_full`, which no row names, so `signoff run` leaves it out (about two and a quarter hours on one core) |
| `make band-step` | band steps 1 to 2 and 3 to 4 at `CORNER` against decks started in the band, read 3 to 640 ns after the step, bench `band_step`, which no row names (about 8 minutes at typical) |
| `make duty-responses` | the duty detector's responses on the real phases at `CORNER` to `det_en`, `sel`, `mode`, an 8-code trim step and `det_en` at four places in the ring's cycle, in three duty runs |
| `make sampler-load` | the phase buffer's delay and edge rate on the sampler clock-input load against the full flip-flops |
| `make blocks` | every block and development testbench in `benches/blocks/` and `benches/dev/` at typical |
| `make ci` | what CI runs (`.ci/run`) |

`make` puts the Python packages of `requirements.txt` in `build/venv`. All of them are served by the package index, so none is replaced. `python3 -m model --help` runs the loop model on its own with the loop's values as options.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file, named as the cell, and `eggtap.spice`, which joins them with estimated wire loads |
| `benches/` | the sign-off benches `osc.py`, `pump.py`, `phases.py`, `duty.py`, `divider.py`, `model.py` and `loop.py`, block testbenches in `blocks/`, and development decks in `dev/` |
| `layout/` | `ring.py`, which draws the ring from the kit's layers, the node-capacitance check `node_caps.py` and the picture's generator `plot.py` |
| `eggtap/` | deck builders, phase loads and measurements shared by the benches |
| `model/` | the edge-by-edge loop model |
| `rtl/` | the logic in SystemVerilog |
| `signoff/` | `eggtap.toml` (every row, on the ring's extraction), `ring.toml` (the drawn ring alone), the locked limits and the pending list |
| `doc/` | the design review, the logic guide, the model guide, the cell guides and the design notes |
| `tests/` | tests of the measurement code and the model, the logic's benches in `logic/`, and planted faults in `faults/` |
