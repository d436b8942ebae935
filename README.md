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

All figures come from the schematic (the cells with estimated wire loads) or from the model fed by schematic runs at the same corner. No block is drawn yet. Unless a row says otherwise, every figure comes from the CI run of commit 2be817e (`.ci/run` in a fresh clone with an empty HOME, which runs `signoff run signoff/eggtap.toml` at the typical corner (tt, 1.8 V, 27 C), the slow corner (ss, 1.71 V, 125 C, high R and C) and the fast corner (ff, 1.89 V, -40 C, low R and C), with ten mismatch samples at typical). In that run the spec group took 1820 s and passed 19 of 26 items, every failed item being on the pending list. The planted faults passed, 3 of 3 caught in 316 s: the replica amplifier swapped by `static_phase_error` (-1034 ps at worst), the band search the wrong way by `logic_bench` (21 of 31 cases failed) and the zero resistor at a tenth by `phase_margin` (4.27 to 7.47 degrees over the three corners). The last line read SIGNOFF OPEN, `.ci/run` exited 0, and the whole run took 37 minutes (2192 s). Every figure is the same as in the CI run of commit 7ac10d6, whose benches differ only in the CPU priority of their decks. Every tuning curve and band search runs on the ring deck, and the loop's ten transistor edges on the loop deck (below, and the notes on the ring deck and the loop deck).

| figure | typical | slow | fast | limit | bench, source |
|---|---|---|---|---|---|
| lowest frequency in the window (MHz) | 266 | 204 | 370 | at most 500 | osc, schematic |
| highest frequency in the window (MHz) | 1606 | 1239 | 2077 | at least 800 | osc, schematic |
| smallest overlap of adjacent bands (%) | 169 | 148 | 172 | at least 5 | osc, schematic |
| ring deck against the oscillator deck, bands 0 and 7 at vmid (%) | 0.001 | 0.000 | 0.010 | at most 0.2 (project row) | osc, schematic |
| band for 800 MHz, vctl there (V) | 3, 0.730 | 0, 0.744 | 6, 0.831 |  | osc and pump, schematic |
| K_vco at 800 MHz (GHz/V) | -1.29 | -1.36 | -1.40 |  | pump, schematic (line through two tuning points) |
| static phase error across the window (ps) | -1.3 to +1.1 | -1.2 to +3.9 | -1.6 to +0.2 | -40 to 40 | pump, schematic |
| static phase error, ten mismatch samples (ps) | -15.1 to +19.5 |  |  | -40 to 40 | pump, schematic |
| reference spur at 800 MHz (dBc) | -106.1 | -130.6 | -95.1 | at most -35 | pump, schematic |
| PFD and pump gain times the filter's R (V) | 0.104 | 0.101 | 0.110 |  | pump, schematic (charge on both capacitors, R, C1 and C2 from the corner's netlist) |
| ring's lag behind vctl (ns), share that arrives at once | 6.0, 0.61 | 8.0, 0.58 | 4.4, 0.59 |  | model bench, schematic (at vmid) |
| closed-loop bandwidth over N = 10 to 16 (MHz) | 2.27 to 2.52 | 2.10 to 2.41 | 2.22 to 3.42 | 1.2 to 5 | model |
| phase margin over N = 10 to 16 (deg) | 58.0 to 58.1 | 59.1 to 59.4 | 54.5 to 56.1 | at least 50 | model |
| fourth count of the band search over N = 10 to 16 | 64.2 to 69.3 | 64.0 to 71.6 | 64.7 to 97.0 | 48 to 104 (the logic's limits) | model, schematic |
| relock after one band step (reference cycles) | 60, 89 | 109 | 69, 73 | at most 150, stretch | model |
| logic bench against the corner's model (failed cases) | 0 | 0 | 0 | 0 | model, logic in Icarus |
| phase spacing error, ten samples, worst (ps) | 11.41 |  |  | -8 to 8, missed | phases, schematic |
| ring-node and first-stage spacing error, ten samples, worst (ps) | 4.26, 9.21 |  |  |  | phases, schematic |
| duty after trim, ten samples (%) | 49.86 to 51.02 |  |  | 48 to 52 | duty, schematic and logic in Icarus |
| duty after trim at the corners (%) | 50.17 to 50.57 | 50.46 to 50.64 | 50.58 to 50.74 | 48 to 52 (project row) | duty, schematic and logic in Icarus |
| detector trip, pair and single-ended modes (% of duty) | +0.32, +0.65 | +0.20, +0.46 | +0.01, +0.68 |  | duty, schematic |
| lock, first reference cycle from which every later error stays within 40 ps, with 20 cycles or more after it | 47 | 52 | 39 | at most 100 | loop, settling run |
| largest error after lock (ps) | 34.9 | 37.4 | 34.6 |  | loop, settling run |
| phase-0 edges in each divider period of the ten transistor edges | 16 | 16 | 16 | 16 | loop, loop deck |
| error reduction over the ten transistor edges, vctl falling at the first | 94% | 102% | 100% | falls | loop, loop deck |
| model against the ten transistor edges and the settling run, 1 ns start (% of the start) | 3.9, 0.9 | 14.2, 1.1 | 2.4, 1.6 | at most 20 | loop, model, loop deck and settling run |
| model against the settling run from 50 ps (% of the start) | 11.3 | 10.4 | 14.2 | at most 20 (project row) | loop, model and schematic |
| supply power at the lock point, full sampler flip-flops (mW) | 13.19 |  |  | at most 13.5 | loop, schematic |
| logic bench (31 cases) and reset test (failures, unknown outputs) | 0, 0 |  |  | 0, 0 | logic, Icarus |

The phase spacing of each sample at the outputs is, in the same run, 7.80, 9.39, 6.21, 5.22, 4.32, 11.41, 5.93, 9.63, 8.26, 5.19 ps (samples 1 to 10), so 4 of ten samples miss the ±8 ps row. With the earlier trim legs, which opposed each other below code 0, the worst was 9.33 ps (CI run of commit 3c9c6b1). The legs were changed for the duty rows, and the phase buffer's own spread with the present legs has not been measured yet.

Every tuning curve and band search runs on the ring deck: the bias cell, the replica bias, the ring and each phase buffer's input stage, read from the phase buffer's netlist (`eggtap/loads.py`), at about a seventh of the oscillator deck's CPU. The osc bench runs bands 0 and 7 at vmid on both decks at a 5 ps step at every corner and prints the difference, which the project's row `ring_deck` holds to 0.2% (table above). The ring's lag stays on the oscillator deck, read at phase 0 as the divider sees it, and the loop's settled lock point is moved onto the oscillator deck by one run there. The loop's ten transistor edges run on the loop deck: the chip with the duty detector, held off in every loop run, cut to its devices on the phase pins, and the four lanes' clock-input devices lumped into one instance on each phase; `make lock-full` keeps the whole chip and the power run the full flip-flops. The notes on the ring deck and on the loop deck give the comparisons and what was tried.

The sampler load of every bench is the kit's `dfxtp_2` cut to its clock-input devices, read from the kit's netlist (`eggtap/loads.py`). `make sampler-load` drives a phase buffer at 800 MHz at typical with the full flip-flops and with the cut load side by side: the delay differs by 0.001 ps (rise) and 0.000 ps (fall), and the 20-80% edge by -0.017% and -0.005%, against 0.5 ps and 2% (run of the cells of commit 3c9c6b1, outside CI; the phase buffer's main path has not changed since). The power row keeps the full flip-flops.

### The detector's decisions on transistors

`make duty-decisions` ran once at typical on commit 0c4c1e4, outside CI: the duty bench's own flow up to the RTL's search, then the duty detector on the real ring and phase buffers at each pair's final codes and one code each side, read on the third reference edge as the logic reads it. The search ended at balance +1 and common -1 on every pair. Of the 24 decisions, 21 agree with the search's model. Balance code 0 of pairs 0 and 1 decides 1 on transistors (pair differences of +0.021% and +0.005%) where the model decides 0, and common code -1 of pair 0 decides 0 where the model's input lies 0.002% above its trip. So the mode 0 trip on the real phases lies between -0.04% and +0.01%, against the +0.32% that the duty bench measures on its stand-in buffer, and the balance search ends one code high, which leaves each pair 0.35% to 0.39% apart instead of within 0.05%. The mode 1 trip lies between +0.53% and +0.83%, which holds the bench's +0.654%. The run took 4427 s of CPU and 22 minutes of wall time in two bench runs of 702 s and 615 s. With `--half` (commit 45f0071) the same 24 decisions repeated and all 8 rounding steps decided the other way from the model. The duty detector's guide gives every decision, and the pending row `finding_duty_trip_stand_in` keeps the disagreement open.

### The whole-deck lock run

`make lock-full` ran once at typical on commit 2574e38, outside CI: the whole transistor deck for 130 reference cycles from a 1 ns phase error at N = 16. It locked after 53 reference cycles, with a largest error of 38.2 ps after lock, 16 phase-0 edges in every divider period, vctl falling at the first edge (-3.88 mV) and 13.20 mW of supply power. The main run took 7430 s of CPU (7819 s for the bench) and about 2 hours 16 minutes of wall time on a shared machine. The model of that commit, which had no ring lag yet, differed from the transistor edges by at most 148.5 ps (at edge 17), 14.8% of the start, over the first 60 edges and over all 131 (the second figure computed from that run's own outputs with the bench's `agreement` over every edge, which the bench now prints as `agreement_all_edges_pct`). The trim legs of the phase buffer changed after that commit, and its main signal path and the ring did not.

![Lock transient at typical on the whole transistor deck](doc/plots/lock_full_typical.png)

`make lock`, run as a new user would (a fresh clone of commit 052f5d0, an empty HOME), took 12 minutes 26 seconds, met the lock at 47 cycles and wrote `doc/plots/lock_typical.png`, which is the plot below.

![Lock transient at typical, settling run](doc/plots/lock_typical.png)

### Cost of the benches

CPU seconds of each bench run in the CI run of commit 2be817e (ngspice's own CPU of every deck, as each bench prints it), with its wall time in seconds in brackets (from the first to the last file of its run folder), while eight runs and their side-by-side decks shared the eight cores:

| bench | typical | slow | fast | mismatch samples |
|---|---|---|---|---|
| osc | 312 (629) | 302 (622) | 347 (652) | |
| pump | 366 (433) | 363 (428) | 303 (300) | 96 to 137 (90 to 201) |
| model | 529 (423) | 515 (383) | 597 (556) | |
| phases | | | | 58 to 76 (70 to 113) |
| duty | 284 (464) | 252 (415) | 414 (455) | 246 to 297 (279 to 530) |
| loop | 1204 (683) | 946 (651) | 1321 (713) | |
| logic (no corners) | (31) | | | |

The whole CI run took 37 minutes (2192 s) against the project's own bound of 60 minutes: the spec group 1820 s, the planted faults 316 s, and the installs and the project's tests the rest. signoff runs eight bench runs at once, and each bench runs its independent decks side by side, so the load average read 15 to 18 on the eight cores at two readings in the spec group. Every deck runs at a niceness 10 above its bench, apart from the loop bench's chain to its ten-edge transistor run (the ring deck's lock point, the oscillator deck's point beside the pre-run, and the ten-edge run), which keeps the bench's own priority (`eggtap.ngspice.foreground`). In this run the three ten-edge runs held about 90% of a core each, the loop bench at fast reached its ten-edge run 103 s after it started and ended after 713 s, against 1237 s in the CI run of commit 7ac10d6, and the spec group took 1820 s against 2597 s with the same figures. The note on the loop deck gives where the loop bench's time goes.

## What the runs do not cover

- No block is drawn yet, so every figure comes from the schematic with estimated wire loads, or from the model fed by schematic runs.
- The phase spacing row misses at the final phases: four of ten samples are outside ±8 ps, and the first stages (9.21 ps worst) and the phase buffers are both above their shares of the budget under mismatch (the ring's and the phase buffer's notes give each attempt).
- The detector's trip points in the duty bench are taken with pair 0 selected on a stand-in phase buffer, which draws its own mismatch, and the other pairs' mux gates are taken to trip alike. On the real phases at typical every pair's mode 0 trip lies between -0.04% and +0.01%, against the bench's +0.32%, so the balance search ends one code high on every pair (below, the detector's decisions on transistors). Each pair's own trip in the duty bench would cost about 520 s of CPU a run, and is not built.
- The trim search's decisions on transistors disagree with the search's model in 3 of 24 cases at the final codes and one code each side, and in all 8 rounding steps, at typical (`make duty-decisions`). No mismatch sample of them has been run.
- The logic has not been through the OpenROAD flow, so slack, routing and the logic's power are not known (149 flip-flops in a generic synthesis).
- The jitter budget, the divider bench, the crossings of the corners and the datasheet are not built yet.
- With the present detector's step response (0.787, 0.959, 0.993 and 1 at the first four edges), the copy of the RTL patched to read `cmp` on the second edge ends on the RTL's own codes, so the read-edge case is a listed miss of `tests/logic/test_trim_search.py` and that fault is not caught yet. The same case on the first cut's slow averager still ends more than one code away.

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
