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

All figures come from the schematic (the cells with estimated wire loads) or from the model fed by schematic runs at the same corner. No block is drawn yet. Unless a row says otherwise, every figure comes from the CI run of commit a3ee7e4 (`.ci/run` in a fresh clone with an empty HOME, which runs `signoff run signoff/eggtap.toml` at the typical corner (tt, 1.8 V, 27 C), the slow corner (ss, 1.71 V, 125 C, high R and C) and the fast corner (ff, 1.89 V, -40 C, low R and C), with ten mismatch samples at typical). In that run the spec group took 2960 s and passed 19 of 26 items, every failed item being on the pending list. The planted faults passed, 3 of 3 caught in 936 s: the replica amplifier swapped by `static_phase_error` (-1034 ps at worst), the band search the wrong way by `logic_bench` (21 of 31 cases failed) and the zero resistor at a tenth by `phase_margin` (4.03 to 7.35 degrees over the three corners). The last line read SIGNOFF OPEN and `.ci/run` exited 0, but the whole run took 66 minutes (3949 s), past the project's own bound of 60 minutes, and the loop bench at fast took 1227 s, past 20 minutes (below, the cost of the benches). Every tuning curve and band search runs on the ring deck, and the loop's ten transistor edges on the loop deck (below, and the notes on the ring deck and the loop deck).

| figure | typical | slow | fast | limit | bench, source |
|---|---|---|---|---|---|
| lowest frequency in the window (MHz) | 269 | 207 | 374 | at most 500 | osc, schematic |
| highest frequency in the window (MHz) | 1562 | 1199 | 2029 | at least 800 | osc, schematic |
| smallest overlap of adjacent bands (%) | 171 | 150 | 173 | at least 5 | osc, schematic |
| ring deck against the oscillator deck, bands 0 and 7 at vmid (%) | 0.001 | 0.016 | 0.001 | at most 0.2 (project row) | osc, schematic |
| band for 800 MHz by the logic's search, vctl there (V) | 2, 0.777 | 0, 0.723 | 6 (or 5), 0.823 |  | loop, schematic (at fast a trial count of about 64.5 reads either way; the band of more window phases is run) |
| K_vco at 800 MHz (GHz/V) | -1.43 | -1.33 | -1.39 |  | pump, schematic (line through two tuning points) |
| static phase error across the window (ps) | -1.3 to +1.1 | -1.2 to +3.9 | -1.6 to +0.2 | -40 to 40 | pump, schematic (vmid and 0.15 V and 0.3 V either side) |
| static phase error, ten mismatch samples (ps) | -15.1 to +19.5 |  |  | -40 to 40 | pump, schematic |
| reference spur at 800 MHz (dBc) | -94.7 | -110.8 | -88.2 | at most -35 | pump, schematic |
| PFD and pump gain times the filter's R (V) | 0.104 | 0.101 | 0.110 |  | pump, schematic (charge on both capacitors and the gates on vctl, R, C1 and C2 from the corner's netlist) |
| gates that the ring and the replica bias put on vctl (fF) | 136.8 | 136.0 | 138.0 |  | pump and model, schematic (stand-in of the devices, AC at vmid) |
| ring's lag behind vctl (ns), share that arrives at once, at the lock points of N = 10 and N = 16 | 6.27, 0.53; 6.57, 0.62 | 8.24, 0.57; 8.17, 0.58 | 5.38, 0.42; 4.63, 0.54 (band 5) and 4.79, 0.57 (band 6) |  | model bench, schematic |
| closed-loop bandwidth over N = 10 to 16 (MHz) | 2.31 to 2.51 | 2.14 to 2.36 | 2.49 to 3.73 | 1.2 to 5 | model, from each N's lock point |
| phase margin over N = 10 to 16 (deg) | 57.4 to 57.7 | 58.7 to 59.0 | 54.2 to 55.6 | at least 50 | model, from each N's lock point |
| fourth count of the band search over N = 10 to 16 | 65.1 to 69.7 | 64.8 to 70.6 | 64.2 to 96.4 | 48 to 104 (the logic's limits) | model, schematic |
| relock after a one-code band write in READY (reference cycles) | 156, 177 | 207, 166 | 168, 170 | at most 150, stretch, missed | model, the logic's bench in Icarus on the corner's values |
| logic bench against the corner's model (failed cases) | 0 | 0 | 0 | 0 | model, logic in Icarus |
| phase spacing error, ten samples, worst (ps) | 11.01 |  |  | -8 to 8, missed | phases, schematic |
| ring-node and first-stage spacing error, ten samples, worst (ps) | 4.09, 9.77 |  |  |  | phases, schematic |
| duty after trim, ten samples (%) | 50.03 to 51.01 |  |  | 48 to 52 | duty, schematic and logic in Icarus |
| duty after trim at the corners (%) | 50.27 to 50.66 | 50.47 to 50.50 | 50.53 to 50.62 | 48 to 52 (project row) | duty, schematic and logic in Icarus |
| detector trip, pair and single-ended modes (% of duty) | +0.32, +0.65 | +0.20, +0.45 | +0.01, +0.68 |  | duty, schematic |
| lock, first reference cycle from which every later error stays within 40 ps, with 20 cycles or more after it | 45 | 54 | 39 | at most 100 | loop, settling run |
| largest error after lock (ps) | 35.4 | 37.0 | 35.7 |  | loop, settling run |
| phase-0 edges in each divider period of the ten transistor edges | 16 | 16 | 16 | 16 | loop, loop deck |
| error reduction over the ten transistor edges, vctl falling at the first | 97% | 85% | 100% | falls | loop, loop deck |
| transistors' frequency after the start-up drift less the fit at the lock point (MHz) | +0.048 | -0.201 | +0.070 |  | loop, loop deck |
| model against the ten transistor edges and the settling run, 1 ns start (% of the start) | 2.9, 0.8 | 2.4, 1.0 | 1.8, 1.4 | at most 20 | loop, model from the transistors' start frequency, loop deck and settling run |
| model against the settling run from 50 ps (% of the start) | 10.3 | 13.2 | 15.6 | at most 20 (project row) | loop, model and schematic |
| supply power at the lock point, full sampler flip-flops (mW) | 12.28 |  |  | at most 13.5 | loop, schematic |
| logic bench (31 cases) and reset test (failures, unknown outputs) | 0, 0 |  |  | 0, 0 | logic, Icarus |

The phase spacing of each sample at the outputs is, in the same run, 10.07, 7.61, 7.79, 8.15, 8.27, 6.72, 5.31, 9.09, 11.01, 5.14 ps (samples 1 to 10), so 5 of ten samples miss the ±8 ps row. With the earlier trim legs, which opposed each other below code 0, the worst was 9.33 ps (CI run of commit 3c9c6b1). The band bank's off plates now return to their nodes through resistors, which draws the phase buffers' mismatch anew, and the lock point at typical moved to band 2 (the logic's search), so the samples differ from those of the CI run of commit 2be817e (11.41 ps worst, 4 samples out).

Every tuning curve and band search runs on the ring deck: the bias cell, the replica bias, the ring and each phase buffer's input stage, read from the phase buffer's netlist (`eggtap/loads.py`), at about a seventh of the oscillator deck's CPU. The osc bench runs bands 0 and 7 at vmid on both decks at a 5 ps step at every corner and prints the difference, which the project's row `ring_deck` holds to 0.2% (table above). The ring's lag runs on the ring deck with pair 0's whole phase buffer and the loads of phases 0 and 4, read at phase 0 as the divider sees it, and the loop's settled lock point is moved onto the oscillator deck by one run there. The loop's ten transistor edges run on the loop deck: the chip with the duty detector, held off in every loop run, cut to its devices on the phase pins, and the four lanes' clock-input devices lumped into one instance on each phase; `make lock-full` keeps the whole chip and the power run the full flip-flops. The notes on the ring deck and on the loop deck give the comparisons and what was tried.

The sampler load of every bench is the kit's `dfxtp_2` cut to its clock-input devices, read from the kit's netlist (`eggtap/loads.py`). `make sampler-load` drives a phase buffer at 800 MHz at typical with the full flip-flops and with the cut load side by side: the delay differs by 0.001 ps (rise) and 0.000 ps (fall), and the 20-80% edge by -0.017% and -0.005%, against 0.5 ps and 2% (run of the cells of commit 3c9c6b1, outside CI; the phase buffer's main path has not changed since). The power row keeps the full flip-flops.

### The detector's decisions on transistors

`make duty-decisions` ran once at typical on commit 0c4c1e4, outside CI: the duty bench's own flow up to the RTL's search, then the duty detector on the real ring and phase buffers at each pair's final codes and one code each side, read on the third reference edge as the logic reads it. The search ended at balance +1 and common -1 on every pair. Of the 24 decisions, 21 agree with the search's model. Balance code 0 of pairs 0 and 1 decides 1 on transistors (pair differences of +0.021% and +0.005%) where the model decides 0, and common code -1 of pair 0 decides 0 where the model's input lies 0.002% above its trip. So the mode 0 trip on the real phases lies between -0.04% and +0.01%, against the +0.32% that the duty bench measures on its stand-in buffer, and the balance search ends one code high, which leaves each pair 0.35% to 0.39% apart instead of within 0.05%. The mode 1 trip lies between +0.53% and +0.83%, which holds the bench's +0.654%. The run took 4427 s of CPU and 22 minutes of wall time in two bench runs of 702 s and 615 s. With `--half` (commit 45f0071) the same 24 decisions repeated and all 8 rounding steps decided the other way from the model. The duty detector's guide gives every decision, and the pending row `finding_duty_trip_stand_in` keeps the disagreement open.

### The whole-deck lock run

`make lock-full` ran once at typical on commit 2574e38, outside CI: the whole transistor deck for 130 reference cycles from a 1 ns phase error at N = 16. It locked after 53 reference cycles, with a largest error of 38.2 ps after lock, 16 phase-0 edges in every divider period, vctl falling at the first edge (-3.88 mV) and 13.20 mW of supply power. The main run took 7430 s of CPU (7819 s for the bench) and about 2 hours 16 minutes of wall time on a shared machine. The model of that commit, which had no ring lag yet, differed from the transistor edges by at most 148.5 ps (at edge 17), 14.8% of the start, over the first 60 edges and over all 131 (the second figure computed from that run's own outputs with the bench's `agreement` over every edge, which the bench now prints as `agreement_all_edges_pct`). The trim legs of the phase buffer changed after that commit, and its main signal path and the ring did not.

![Lock transient at typical on the whole transistor deck](doc/plots/lock_full_typical.png)

`make lock`, run as a new user would (a fresh clone of commit 052f5d0, an empty HOME), took 12 minutes 26 seconds, met the lock at 47 cycles and wrote `doc/plots/lock_typical.png`, which is the plot below.

![Lock transient at typical, settling run](doc/plots/lock_typical.png)

### Cost of the benches

CPU seconds of each bench run in the CI run of commit a3ee7e4 (ngspice's own CPU of every deck, as each bench prints it, and as `cpu.tsv` in each run folder gives deck by deck), with its wall time in seconds in brackets (from the first to the last file of its run folder), while eight runs and their side-by-side decks shared the eight cores:

| bench | typical | slow | fast | mismatch samples |
|---|---|---|---|---|
| osc | 446 (725) | 429 (797) | 520 (897) | |
| pump | 393 (664) | 398 (727) | 400 (279) | 131 to 145 (118 to 209) |
| model | 849 (451) | 785 (485) | 1190 (449) | |
| phases | | | | 158 to 187 (163 to 247) |
| duty | 527 (899) | 434 (437) | 670 (475) | 531 to 603 (569 to 1143) |
| loop | 2049 (934) | 1657 (817) | 2333 (1227) | |
| logic (no corners) | (95) | | | |

The whole CI run took 66 minutes (3949 s), past the project's own bound of 60 minutes: the spec group 2960 s, the planted faults 936 s, and the installs and the project's tests the rest. The loop bench at fast took 1227 s, past 20 minutes, and the duty bench's seventh to tenth samples 1129 to 1143 s. The 24 kit resistors that return the band bank's off plates to their nodes are behavioural and about double the CPU of every deck that holds the ring, and the spec group's decks took 21,471 s of CPU in all, which eight cores cannot run in much under 2700 s. In the CI run of commit ad8b8c0 the whole run took 3957 s, the spec group 3046 s and the faults 866 s, and in that of commit 2be817e, before the plate resistors, 2192 s. The note on the off plates' CPU gives what was cut, what each kind of deck costs, and what is left to try.

signoff runs eight bench runs at once, and each bench runs its independent decks side by side, with at most 20 decks at once on the machine (`eggtap.ngspice.deck_slot`), because 96 decks at once ran it out of memory in the first CI run of commit 13ec098. Every deck runs at a niceness 10 above its bench, apart from the loop bench's chain to its ten-edge transistor run and, in this commit, the loop bench's side jobs and every deck of the model bench, which keep the bench's own priority (`eggtap.ngspice.foreground`). The model runs ended sooner than in the CI run of commit ad8b8c0, but the loop's side jobs took the cores from the duty bench's last samples and from the transistor edges. The note on the loop deck gives where the loop bench's time goes.

## What the runs do not cover

- No block is drawn yet, so every figure comes from the schematic with estimated wire loads, or from the model fed by schematic runs.
- The whole CI run takes 66 minutes against the project's own bound of 60 minutes, and the loop bench at fast took 1227 s, past 20 minutes (the cost of the benches, above). Branch `ci-tail-priority` puts the loop's side jobs back at the lower priority and has not been through CI.
- The phase spacing row misses at the final phases: five of ten samples are outside ±8 ps, and the first stages (9.77 ps worst) and the phase buffers are both above their shares of the budget under mismatch (the ring's and the phase buffer's notes give each attempt).
- The detector's trip points in the duty bench are taken with pair 0 selected on a stand-in phase buffer, which draws its own mismatch, and the other pairs' mux gates are taken to trip alike. On the real phases at typical every pair's mode 0 trip lies between -0.04% and +0.01%, against the bench's +0.32%, so the balance search ends one code high on every pair (below, the detector's decisions on transistors). Each pair's own trip in the duty bench would cost about 520 s of CPU a run, and is not built.
- The trim search's decisions on transistors disagree with the search's model in 3 of 24 cases at the final codes and one code each side, and in all 8 rounding steps, at typical (`make duty-decisions`). No mismatch sample of them has been run.
- The logic has not been through the OpenROAD flow, so slack, routing and the logic's power are not known (149 flip-flops in a generic synthesis).
- The jitter budget, the divider bench, the crossings of the corners and the datasheet are not built yet.
- With the present detector's step response at typical, the copy of the RTL patched to read `cmp` on the second edge ends on the RTL's own code for pair 0 and misses pair 2 alone on a level 0.004 of a code below the trip, so the read-edge case is a listed miss of `tests/logic/test_trim_search.py`. The case on the slow corner's measured 8-code step catches that fault.
- At slow an 8-code trim step reaches 0.852 of its change at the edge where the next trial decides, against 0.910 in the duty bench's stand-in response, and the averager's own movement after `det_en`, `sel` and `mode` changes is not in the bench's averager (the note on the detector's response at slow). The first trial of each search is read on the fourth edge for it.
- The relock stretch row misses at every corner (155 to 208 reference cycles against 150): the fourth count in BAND holds the loop for 96 cycles before LOCK releases it from vmid (the note on the relock sequence).
- The model's window runs to the pump's 1% compliance points (0.248 to 1.337 V at typical), wider than the 0.3 V either side of vmid over which the pump bench runs the static phase error, and the pulsed charge there has not been run.

## Commands

You need the tools that the machine provides: ngspice, Icarus Verilog, the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. The project is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`, so the project is not signed off. `make help` lists the targets.

| command | what it does |
|---|---|
| `make lock` | the main job, the lock run at typical in the two-run form, with the plot `doc/plots/lock_typical.png`; it fails when the lock row is not met |
| `make test` | the project's tests, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make osc`, `make pump`, `make phases`, `make duty`, `make model`, `make loop` | one bench at one corner without mismatch samples (`CORNER=typical`, `slow` or `fast`) |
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
| `benches/` | the sign-off benches `osc.py`, `pump.py`, `phases.py`, `duty.py`, `model.py` and `loop.py`, block testbenches in `blocks/`, and development decks in `dev/` |
| `eggtap/` | deck builders, phase loads and measurements shared by the benches |
| `model/` | the edge-by-edge loop model |
| `rtl/` | the logic in SystemVerilog |
| `signoff/` | `eggtap.toml`, the locked limits and the pending list |
| `doc/` | the design review, the logic guide, the model guide, the cell guides and the design notes |
| `tests/` | tests of the measurement code and the model, the logic's benches in `logic/`, and planted faults in `faults/` |
