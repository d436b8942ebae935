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

RESULTS_TABLE

## Commands

You need the tools that the machine provides: ngspice, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The project signs off only when the last line of `signoff run` reads SIGNOFF PASS; SIGNOFF OPEN means that every failure is on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make lock` | the main job: the lock run at typical on the whole transistor deck, 130 reference cycles, and the plot `doc/plots/lock_typical.png` of vctl and phase error (about two hours on one core) |
| `make test` | the project's tests, then `signoff run` on each configuration in `signoff/`, then the pending list |
| `make osc`, `make pump`, `make loop` | one bench at one corner (`CORNER=typical`, `slow` or `fast`) |
| `make blocks` | every block testbench in `benches/blocks/` at typical |
| `make ci` | what CI runs (`.ci/run`) |

`make` puts the Python packages of `requirements.txt` in `build/venv`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a file, named as the cell; `eggtap.spice` joins them with estimated wire loads |
| `benches/` | the sign-off benches `osc.py`, `pump.py`, `loop.py`; block testbenches in `blocks/`; the behavioural loop in `dev/` |
| `eggtap/` | deck builders and measurements shared by the benches |
| `signoff/` | `eggtap.toml`, the locked limits and the pending list |
| `doc/` | the design review, the cell guides and the design notes |
| `tests/` | tests of the measurement code |
