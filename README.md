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

All figures come from the schematic (the cells with estimated wire loads) or from the model fed by schematic runs at the same corner. No block is drawn yet. Unless a row says otherwise, every figure comes from the CI run of commit 3c9c6b1 (`.ci/run` in a fresh clone with an empty HOME, which runs `signoff run signoff/eggtap.toml` at the typical corner (tt, 1.8 V, 27 C), the slow corner (ss, 1.71 V, 125 C, high R and C) and the fast corner (ff, 1.89 V, -40 C, low R and C), with ten mismatch samples at typical). In that run the spec group took 4849 s and passed 14 of 25 items. Every failed item but model_agreement was on the pending list; model_agreement (21.4% at slow) was added to the list after the run. The planted faults were still running when this was written, so the faults' outcome, the last signoff line and the whole run's wall time (over 81 minutes) are not recorded yet.

| figure | typical | slow | fast | limit | bench, source |
|---|---|---|---|---|---|
| lowest frequency in the window (MHz) | 266 | 204 | 370 | at most 500 | osc, schematic |
| highest frequency in the window (MHz) | 1612 | 1239 | 2093 | at least 800 | osc, schematic |
| smallest overlap of adjacent bands (%) | 168 | 148 | 174 | at least 5 | osc, schematic |
| band for 800 MHz, vctl there (V) | 3, 0.730 | 0, 0.744 | 6, 0.830 | | osc, schematic |
| K_vco at 800 MHz (GHz/V) | -1.28 | -1.34 | -1.37 | | osc, schematic |
| vmid (V) | 0.750 | 0.715 | 0.819 | | osc, schematic |
| static phase error across the window (ps) | -1.3 to +1.1 | -1.1 to +3.9 | -1.6 to +0.2 | -40 to 40 | pump, schematic |
| static phase error, ten mismatch samples (ps) | -15.1 to +19.5 | | | -40 to 40 | pump, schematic |
| reference spur at 800 MHz (dBc) | -91.9 | -125.7 | -96.2 | at most -35 | pump, schematic |
| PFD and pump gain times the filter's R (V) | 0.106 | 0.108 | 0.132 | | pump, schematic |
| vctl step with the reference 1 ns ahead (mV) | -3.82 | -2.90 | -4.99 | falls | pump, schematic |
| closed-loop bandwidth over N = 10 to 16 (MHz) | 2.28 to 2.52 | 2.48 to 2.85 | 2.33 to 3.58 | 1.2 to 5 | model |
| phase margin over N = 10 to 16 (deg) | 59.2 to 59.4 | 60.0 to 60.6 | 55.9 to 57.5 | at least 50 | model |
| charge gain near lock over I_cp | 1.20 | 1.21 | 1.11 | | model bench, schematic |
| relock after one band step (reference cycles) | 61, 89 | 94 | 67, 72 | at most 150, stretch | model |
| logic bench against the corner's model (failed cases) | 0 | 0 | 1 | 0 | model, logic in Icarus |
| phase spacing error, ten samples, worst (ps) | 9.33 | | | -8 to 8, missed | phases, schematic |
| ring-node and first-stage spacing error, ten samples, worst (ps) | 4.26, 9.28 | | | | phases, schematic |
| lock, reference cycles to stay within 40 ps for 20 cycles | 47 | 53 | 39 | at most 100 | loop, settling run |
| largest error after lock (ps) | 37.2 | 37.1 | 34.5 | | loop, settling run |
| phase-0 edges in each of ten divider periods | 16 | 16 | 16 | 16 | loop, transistors |
| vctl step across the first edge, reference 1 ns ahead, and error reduction over ten cycles | falls, 101% | falls, 80% | falls, 102% | falls | loop, transistors |
| model against the transistors, 1 ns start (% of the start) | 12.5 (ten transistor edges), 1.8 (settling run) | 21.4, 9.4 | 2.8, 2.6 | at most 20, missed at slow | loop, model and schematic |
| model against the settling run from 50 ps (% of the start) | 11.1 | 8.1 | 10.4 | at most 20 (project row) | loop, model and schematic |
| supply power at the lock point, full sampler flip-flops (mW) | 13.20 | 10.02 | 15.56 | at most 13.5 at typical | loop, schematic |
| duty after trim, ten samples (%) | 45.8 to 52.0 in six samples, no figure in four | | | 48 to 52, missed | duty, schematic and logic in Icarus |
| duty after trim at the corners (%) | 49.3 to 50.1 | no figure | no figure | 48 to 52 (project row), missed | duty, schematic and logic in Icarus |
| logic bench and reset test (failures, unknown outputs) | 0, 0 | | | 0, 0 | logic, Icarus |

The phase spacing of each sample at the outputs is, worst first, 9.33, 8.77, 8.54, 7.51, 6.59, 6.21, 6.02, 5.72, 3.29 and 2.08 ps, so three of ten samples miss the ±8 ps row. The phase buffer's own spread is now 1.49 ps rms (its note), and the first stages spread most of what is left.

The sampler load of every bench is the kit's `dfxtp_2` cut to its clock-input devices, read from the kit's netlist (`eggtap/loads.py`). `make sampler-load` drives a phase buffer at 800 MHz at typical with the full flip-flops and with the cut load side by side: the delay differs by 0.001 ps (rise) and 0.000 ps (fall), and the 20-80% edge by -0.017% and -0.005%, against 0.5 ps and 2% (run of the committed cells, outside CI). The power row keeps the full flip-flops.

CPU seconds of each bench run in that CI run (ngspice's own CPU, as each bench prints it):

| bench | typical | slow | fast | mismatch samples |
|---|---|---|---|---|
| osc | 467 | 401 | 685 | |
| pump | 826 | 853 | 982 | 480 to 534 |
| model | 706 | 645 | 824 | |
| phases | | | | 286 to 338 |
| duty | 914 | stopped at the detector run | stopped at the detector run | 820 to 933 (six that finished) |
| loop | 1578 | 1454 | 2036 | |

The `loop` bench's ten transistor cycles and its model comparison make it pass 20 minutes at every corner, and `duty` comes close. The lock plot below is drawn from that run's typical settling run by `scripts/plot_lock.py`.

![Lock transient at typical](doc/plots/lock_typical.png)

## What the runs do not cover

- No block is drawn yet, so every figure comes from the schematic with estimated wire loads, or from the model fed by schematic runs.
- The phase spacing row misses at the final phases. The first stages and the phase buffers have had three and two recorded attempts, and both are above their shares of the budget under mismatch (the ring's and the phase buffer's notes give each attempt).
- The duty rows are run but missed. In four samples and at the slow and fast corners the detector's single-ended trip lies outside the duty bench's 3% ramp, so those runs give no figure. The trim sequence on transistors ends outside 50 ± 0.5%, the trim step follows the square of the stage delay over the corners, and the detector's 50% reference is off by up to 0.72% at fast.
- The detector's trip points in the duty bench are taken with pair 0 selected. The other pairs' mux gates are taken to trip alike, which is not run.
- The trim search's decisions have not been confirmed on transistors at the final codes and one code each side. The duty bench takes `cmp` from the measured trip points and step response.
- The model differs from the ten transistor edges by 21.4% of the start at slow, over the 20% row, while it follows the settling run within 9.4%.
- The logic's bench against the fast corner's model misses the case of N written in READY. The logic has not been through the OpenROAD flow, so slack, routing and the logic's power are not known (149 flip-flops in a generic synthesis).
- The jitter budget, the divider bench, the crossings of the corners and the datasheet are not built yet.
- The CI run takes longer than the 60 minutes that were set for it, and the `loop` bench runs longer than 20 minutes at every corner, and `duty` at the slow and fast corners (CPU table below). The whole-chip deck costs about 3.4 s of CPU a simulated nanosecond, and the ten transistor cycles of the lock run cannot be shortened.
- `make lock-full` (the 130-cycle whole-deck lock run) has not been run with these cells.
- The test of the trim search's read edge uses the slow averager of the detector's first cut. With the present detector's step response (63% and 94% at the first two edges), the patched search ends one code away, which the rounding comparison partly recovers.

## Commands

You need the tools that the machine provides: ngspice, Icarus Verilog, the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. The project is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`, so the project is not signed off. `make help` lists the targets.

| command | what it does |
|---|---|
| `make lock` | the main job, the lock run at typical in the two-run form, with the plot `doc/plots/lock_typical.png`; it fails when the lock row is not met |
| `make test` | the project's tests, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make osc`, `make pump`, `make phases`, `make duty`, `make model`, `make loop` | one bench at one corner without mismatch samples (`CORNER=typical`, `slow` or `fast`) |
| `make logic` | the logic's reset test and its cocotb bench against the loop model |
| `make lock-full` | the lock run on the whole transistor deck for 130 reference cycles (about two hours on one core) |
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
