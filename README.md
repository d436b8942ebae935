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

All figures come from the schematic (the cells with estimated wire loads) or from the model fed by schematic runs at the same corner. No block is drawn yet. Unless a row says otherwise, every figure comes from the CI run of commit d204aa6 (`.ci/run` in a fresh clone with an empty HOME, which runs `signoff run signoff/eggtap.toml` at the typical corner (tt, 1.8 V, 27 C), the slow corner (ss, 1.71 V, 125 C, high R and C) and the fast corner (ff, 1.89 V, -40 C, low R and C), with ten mismatch samples at typical). In that run the spec group took 3994 s and passed 15 of 25 items. The model bench at the fast corner ran past its 20-minute time-out while the machine was shared, so its figures come from `signoff sim signoff/eggtap.toml model --corner fast` on commit 02ae5b7, which runs the bench's independent decks side by side (the bench's time-out is now 30 minutes). Every other failed item of that run was on the pending list. That run's planted faults were stopped before they finished, to free the machine for the CI run of the final commit, so the faults' outcome and the whole run's wall time are not recorded here.

| figure | typical | slow | fast | limit | bench, source |
|---|---|---|---|---|---|
| lowest frequency in the window (MHz) | 266 | 204 | 370 | at most 500 | osc, schematic |
| highest frequency in the window (MHz) | 1612 | 1239 | 2093 | at least 800 | osc, schematic |
| smallest overlap of adjacent bands (%) | 168 | 148 | 174 | at least 5 | osc, schematic |
| band for 800 MHz, vctl there (V) | 3, 0.730 | 0, 0.744 | 6, 0.830 | | pump, schematic |
| K_vco at 800 MHz (GHz/V) | -1.29 | -1.36 | -1.39 | | pump, schematic |
| static phase error across the window (ps) | -1.3 to +1.1 | -1.1 to +3.9 | -1.6 to +0.2 | -40 to 40 | pump, schematic |
| static phase error, ten mismatch samples (ps) | -15.1 to +19.5 | | | -40 to 40 | pump, schematic |
| reference spur at 800 MHz (dBc) | -92.5 | -125.7 | -95.2 | at most -35 | pump, schematic |
| PFD and pump gain times the filter's R (V) | 0.106 | 0.108 | 0.132 | | pump, schematic |
| ring's lag behind vctl (ns), share that arrives at once | 6.1, 0.62 | 7.8, 0.58 | 4.0, 0.57 | | model bench, schematic (fast: commit 02ae5b7) |
| closed-loop bandwidth over N = 10 to 16 (MHz) | 2.33 to 2.59 | 2.57 to 2.96 | 2.37 to 3.67 | 1.2 to 5 | model (fast: commit 02ae5b7) |
| phase margin over N = 10 to 16 (deg) | 58.0 to 58.1 | 58.0 to 58.9 | 55.0 to 56.2 | at least 50 | model (fast: commit 02ae5b7) |
| relock after one band step (reference cycles) | 61, 88 | 95 | 67, 71 | at most 150, stretch | model (fast: commit 02ae5b7) |
| logic bench against the corner's model (failed cases) | 0 | 0 | 0 | 0 | model, logic in Icarus (fast: commit 02ae5b7) |
| phase spacing error, ten samples, worst (ps) | 11.40 | | | -8 to 8, missed | phases, schematic |
| ring-node and first-stage spacing error, ten samples, worst (ps) | 4.26, 9.26 | | | | phases, schematic |
| duty after trim, ten samples (%) | 49.86 to 51.02 | | | 48 to 52 | duty, schematic and logic in Icarus |
| duty after trim at the corners (%) | 50.16 to 50.57 | 50.46 to 50.64 | 50.57 to 50.75 | 48 to 52 (project row) | duty, schematic and logic in Icarus |
| detector trip, pair and single-ended modes (% of duty) | +0.32, +0.65 | +0.20, +0.46 | +0.01, +0.68 | | duty, schematic |
| lock, reference cycles to stay within 40 ps for 20 cycles | 47 | 52 | 39 | at most 100 | loop, settling run |
| largest error after lock (ps) | 35.2 | 39.0 | 31.6 | | loop, settling run |
| phase-0 edges in each divider period of the ten transistor edges | 16 | 16 | 16 | 16 | loop, transistors |
| error reduction over the ten transistor edges, vctl falling at the first | 96% | 100% | 104% | falls | loop, transistors |
| model against the ten transistor edges and the settling run, 1 ns start (% of the start) | 5.4, 0.7 | 8.5, 8.8 | 3.4, 1.7 | at most 20 | loop, model and schematic |
| model against the settling run from 50 ps (% of the start) | 14.1 | 12.1 | 11.6 | at most 20 (project row) | loop, model and schematic |
| supply power at the lock point, full sampler flip-flops (mW) | 13.19 | | | at most 13.5 | loop, schematic |
| logic bench and reset test (failures, unknown outputs) | 0, 0 | | | 0, 0 | logic, Icarus |

The phase spacing of each sample at the outputs is 7.80, 9.32, 6.11, 5.09, 4.38, 11.40, 5.94, 9.67, 8.28 and 5.15 ps (samples 1 to 10), so four of ten samples miss the ±8 ps row. With the earlier trim legs, which opposed each other below code 0, the worst was 9.33 ps (CI run of commit 3c9c6b1). The legs were changed for the duty rows, and the phase buffer's own spread with the present legs has not been measured yet.

The sampler load of every bench is the kit's `dfxtp_2` cut to its clock-input devices, read from the kit's netlist (`eggtap/loads.py`). `make sampler-load` drives a phase buffer at 800 MHz at typical with the full flip-flops and with the cut load side by side: the delay differs by 0.001 ps (rise) and 0.000 ps (fall), and the 20-80% edge by -0.017% and -0.005%, against 0.5 ps and 2% (run of the cells of commit 3c9c6b1, outside CI; the phase buffer's main path has not changed since). The power row keeps the full flip-flops.

### The whole-deck lock run

`make lock-full` ran once at typical on commit 2574e38, outside CI: the whole transistor deck for 130 reference cycles from a 1 ns phase error at N = 16. It locked after 53 reference cycles, with a largest error of 38.2 ps after lock, 16 phase-0 edges in every divider period, vctl falling at the first edge (-3.88 mV) and 13.20 mW of supply power. The main run took 7430 s of CPU (7819 s for the bench) and about 2 hours 16 minutes of wall time on a shared machine. The model of that commit, which had no ring lag yet, differed from the transistor edges by at most 148.5 ps (at edge 17), 14.8% of the start, over the first 60 edges and over all 131 (the second figure computed from that run's own outputs with the bench's `agreement` over every edge, which the bench now prints as `agreement_all_edges_pct`). The trim legs of the phase buffer changed after that commit, and its main signal path and the ring did not.

![Lock transient at typical on the whole transistor deck](doc/plots/lock_full_typical.png)

`make lock`, run as a new user would (a fresh clone of commit 052f5d0, an empty HOME), took 12 minutes 26 seconds, met the lock at 47 cycles and wrote `doc/plots/lock_typical.png`, which is the plot below.

![Lock transient at typical, settling run](doc/plots/lock_typical.png)

### Cost of the benches

CPU seconds of each bench run in the CI run of commit d204aa6 (ngspice's own CPU of every deck, as each bench prints it), with eight runs and their side-by-side decks sharing eight cores:

| bench | typical | slow | fast | mismatch samples |
|---|---|---|---|---|
| osc | 503 | 402 | 769 | |
| pump | 704 | 650 | 925 | 264 to 315 |
| model | 943 | 864 | 1376 (commit 02ae5b7) | |
| phases | | | | 213 to 326 |
| duty | 536 | 462 | 752 | 490 to 613 |
| loop | 2200 | 1787 | 2607 | |

The loop bench runs its ten transistor edges on one core and its power, settling and model decks on another, and it took 1548 s, 1317 s and 1701 s of wall time at typical, slow and fast, so it passes 20 minutes in CI. The same bench alone on the machine took 706 s at typical (the `make lock` run above) and 801 s at slow. The spec group took 3994 s, against about 4849 s before, and the whole CI run is longer than the 60 minutes set for it. The loop's rows come after the duty samples in the specification's order, so the loop runs start about 40 minutes into the spec group and set its end.

## What the runs do not cover

- No block is drawn yet, so every figure comes from the schematic with estimated wire loads, or from the model fed by schematic runs.
- The phase spacing row misses at the final phases: four of ten samples are outside ±8 ps, and the first stages (9.26 ps worst) and the phase buffers are both above their shares of the budget under mismatch (the ring's and the phase buffer's notes give each attempt).
- The detector's trip points in the duty bench are taken with pair 0 selected on a stand-in phase buffer, which draws its own mismatch. The other pairs' mux gates are taken to trip alike, which is not run.
- The trim search's decisions have not been confirmed on transistors at the final codes and one code each side. The duty bench takes `cmp` from the measured trip points and step response, and runs the search on settled curves.
- The logic has not been through the OpenROAD flow, so slack, routing and the logic's power are not known (149 flip-flops in a generic synthesis).
- The jitter budget, the divider bench, the crossings of the corners and the datasheet are not built yet.
- CI takes longer than its 60 minutes, and the loop bench passes 20 minutes of wall time in CI at every corner (table above).
- The test of the trim search's read edge uses the slow averager of the detector's first cut. With the present detector's step response, the patched search ends one code away, which the rounding comparison partly recovers.

## Commands

You need the tools that the machine provides: ngspice, Icarus Verilog, the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. The project is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`, so the project is not signed off. `make help` lists the targets.

| command | what it does |
|---|---|
| `make lock` | the main job, the lock run at typical in the two-run form, with the plot `doc/plots/lock_typical.png`; it fails when the lock row is not met |
| `make test` | the project's tests, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make osc`, `make pump`, `make phases`, `make duty`, `make model`, `make loop` | one bench at one corner without mismatch samples (`CORNER=typical`, `slow` or `fast`) |
| `make logic` | the logic's reset test and its cocotb bench against the loop model |
| `make lock-full` | the lock run on the whole transistor deck for 130 reference cycles (about two and a quarter hours on one core) |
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
