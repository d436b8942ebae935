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

The figures of this version's CI run are not recorded yet.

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
