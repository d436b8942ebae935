# EGGTAP

EGGTAP is the eight-phase receive clock PLL of a four-lane 1.6 Gb/s serial receiver on SKY130 at 1.8 V. One integer-N charge-pump loop multiplies a 50 MHz reference by N = 10 to 16 and delivers eight phases of 500 to 800 MHz, 156.25 ps apart at 800 MHz, to the lanes' samplers for 4x oversampling. Its charge pump holds the UP current equal to the DN current across the control window with a replica branch and an amplifier. A four-stage differential ring of symmetric-load cells, biased by a replica bias, is tuned coarsely by a 3-bit switched-capacitor band bank and finely by the control voltage.

```
ref_clk ─► ref buffer ─► PFD ─► charge pump ─► loop filter ──vctl──► replica bias ─vbn─┐
                          ▲     (replica + amp)  (R, C1, C2, preset)                     ▼
                          │                                                ring, band bank, first-stage buffers
                          │                                                         │ 8 phases (4 pairs)
                      divider ◄── phase 0 (phases 1 to 7 carry matched dummies) ◄─ phase buffers + duty correctors ─► phase[7:0]
                  (TSPC 2/3 + static counter)                                       │
                                                                           duty detector (mux of 4 pairs)
logic (ref_clk): sequencer, band search, duty trim, lock detect, registers ◄───────┘
```

## Results

All figures below come from the schematic, that is the first-cut transistor cells with estimated wire loads. No block is drawn yet, and the loop model is not built, so no figure comes from an extraction or from the model. Unless a row says otherwise, every figure comes from the CI run of commit 37dc0b4 (`.ci/run` in a fresh clone, which runs `signoff run signoff/eggtap.toml` at the typical corner (tt, 1.8 V, 27 C), the slow corner (ss, 1.71 V, 125 C, high R and C) and the fast corner (ff, 1.89 V, -40 C, low R and C), with ten mismatch samples at typical). That run ended with SIGNOFF OPEN, took 97 minutes of wall time on 8 cores including the planted fault's runs, and found the planted fault.

| figure | typical | slow | fast | limit | bench |
|---|---|---|---|---|---|
| lowest frequency in the window (MHz) | 243 | 172 | 362 | at most 500 | osc |
| highest frequency in the window (MHz) | 1613 | 1221 | 2154 | at least 800 | osc |
| smallest overlap of adjacent bands (%) | 129 | 119 | 136 | at least 5 | osc |
| band for 800 MHz at vmid, vctl there (V) | 3, 0.707 | 1, 0.658 | 6, 0.809 | | osc |
| K_vco at 800 MHz (GHz/V) | -1.13 | -1.04 | -1.28 | | osc |
| vmid (V) | 0.750 | 0.715 | 0.819 | | osc |
| static phase error across the window (ps) | -10.6 to -20.9 | -1.8 to -22.4 | -11.1 to -19.3 | -40 to 40 | pump |
| static phase error, ten mismatch samples (ps) | -41.3 to +16.6 | | | -40 to 40, missed | pump |
| reference spur at 800 MHz (dBc) | -95.2 | -99.8 | -102.2 | at most -35 | pump |
| vctl ripple fundamental in lock (uV) | 1.47 | 0.93 | 0.58 | | pump |
| PFD and pump gain times the filter's R (V) | 0.118 | 0.120 | 0.129 | | pump |
| vctl step with the reference 1 ns ahead (mV) | -4.34 | -3.30 | -5.71 | falls | pump |
| lock, reference cycles to stay within 40 ps for 20 cycles | 53 | 66 | 41 | at most 100 | loop, settling run |
| largest error after lock (ps) | 36.5 | 38.7 | 39.7 | | loop, settling run |
| phase-0 edges in each of ten divider periods | 16 | 16 | 16 | 16 | loop, transistors |
| vctl step across the first edge, reference 1 ns ahead (mV) | -4.58 | -3.47 | -6.06 | falls | loop, transistors |
| phase error after ten cycles, from 1 ns (ps) | 28.7 | 104.5 | -26.3 | | loop, transistors |
| settling run against transistors over ten cycles (% of 1 ns) | 3.2 | 3.4 | 1.1 | | loop |
| supply power in lock, eight phases loaded (mW) | 4.96 | 4.31 | 5.79 | at most 13.5 at typical | loop, transistors |
| CPU time of the bench (s) | 1768 | 1508 | 2486 | | loop |
| CPU time of osc, pump (s) | 1319, 1550 | 1106, 1341 | 2045, 1976 | | osc, pump |


The lock figures come from the two-run form of the lock run. The whole transistor deck needs about 2.3 s of CPU for each simulated nanosecond, which is close to two hours for 130 reference cycles. The settling run joins the transistor bias, PFD, charge pump and loop filter to a ring and divider fitted to the tuning curve measured at the same corner, and it starts with the reference 1 ns ahead. Ten reference cycles of the whole transistor deck from the same start must then show 16 phase-0 edges in every divider period, a falling vctl while the reference leads and a shrinking phase error, or the bench gives no lock figure. The whole 130-cycle transistor run (`make lock-full`) was started once at typical and was stopped by the bench's former 90-minute limit before it finished, on a machine that was running other benches too. It has no result yet.

Every row of the specification that is not met or not built is listed with its reason in `signoff/pending`, which CI prints. The cells, their testbenches and their figures at typical are described in `doc/cells/`, and each design failure met on the way has a note in `doc/notes/`. Every cell is a first cut. Each works in the loop at all three corners and has its sizes explained, but no cell has had a mismatch or corner sweep of its own beyond the benches above.

![Lock transient at typical](doc/plots/lock_typical.png)

`scripts/plot_lock.py` made the plot from the typical run folder of bench `loop` (CI run of commit 37dc0b4).

## Commands

You need the tools that the machine provides. These are ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff`, the project's sign-off command. The project is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make lock` | the main job, the lock run at typical in the two-run form, with the plot `doc/plots/lock_typical.png` of vctl and phase error (about 30 minutes on one core) |
| `make test` | the project's tests, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make lock-full` | the lock run on the whole transistor deck for 130 reference cycles (about two hours on one core) |
| `make osc`, `make pump`, `make loop` | one bench at one corner (`CORNER=typical`, `slow` or `fast`) |
| `make blocks` | every block and development testbench in `benches/blocks/` and `benches/dev/` at typical |
| `make ci` | what CI runs (`.ci/run`) |

`make` puts the Python packages of `requirements.txt` in `build/venv`. All of them are served by the package index, so none is replaced.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file, named as the cell, and `eggtap.spice`, which joins them with estimated wire loads |
| `benches/` | the sign-off benches `osc.py`, `pump.py` and `loop.py`, block testbenches in `blocks/`, and development decks in `dev/` |
| `eggtap/` | deck builders and measurements shared by the benches |
| `signoff/` | `eggtap.toml`, the locked limits and the pending list |
| `doc/` | the design review, the logic rules, the cell guides and the design notes |
| `tests/` | tests of the measurement code, and planted faults in `faults/` |
