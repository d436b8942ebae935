# Feedback divider

The divider divides final phase 0 by N = 10 + nsel and sends one rising edge per N clock cycles to the PFD's div input. It is built as N = 2P + S. A TSPC 2/3 prescaler of the cell's own transistors runs at the clock rate, and a static counter of sky130_fd_sc_hd cells runs at half that rate. The counter counts P = 5 to 8 prescaler cycles and, when S = 1, tells the prescaler to divide by 3 once in that count. The output is a kit flip-flop clocked by the counter clock, so its edge is set by the prescaler and not by the counter logic.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | Final phase 0, full swing |
| nsel2, nsel1, nsel0 | input | Ratio select, N = 10 + nsel (CMOS levels, static) |
| rstb | input | Active-low reset |
| out | output | One rising edge per N clk cycles, high for two or three clk cycles |
| vdd, vss | supply | 1.8 V and ground |

The subcircuit is `divider` in `spice/divider.spice`, with the ports in the order `clk nsel2 nsel1 nsel0 rstb out vdd vss`. It instantiates kit cells, so your deck must include `sky130_fd_sc_hd.spice` ahead of it.

## Ratios

| nsel | N | P | S | Counter load |
|---|---|---|---|---|
| 0 | 10 | 5 | 0 | 3 |
| 1 | 11 | 5 | 1 | 3 |
| 2 | 12 | 6 | 0 | 2 |
| 3 | 13 | 6 | 1 | 2 |
| 4 | 14 | 7 | 0 | 1 |
| 5 | 15 | 7 | 1 | 1 |
| 6 | 16 | 8 | 0 | 0 |

S is nsel0 and P is 5 plus nsel[2:1]. The code nsel = 7 gives N = 17, which is outside the loop's range and is not verified.

## Operation

The clock enters through a small inverter, which is the only gate that phase 0 sees. A second inverter drives the clock pins of the two TSPC flip-flops. The first flip-flop (`prescale`) has NOR(prescale, swallow) merged into its input stage and toggles on every clock edge while `swallow` is low. The second flip-flop samples prescale AND mode, where mode is the counter's swallow request. When it sets `swallow`, the first flip-flop holds low for one extra cycle, which gives one prescaler period of three clock cycles.

The counter clock is the inverted prescaler output through a kit clock buffer, so the counter steps when `prescale` falls. The state counts up from 3 - nsel[2:1] to 7 and reloads. A registered terminal flag is high in state 7 and drives the reload, the swallow request and the output flip-flop. The swallow request (`mode_n`, low active) is the NAND of the terminal flag and nsel0. It is launched on a counter clock edge and sampled by the prescaler on the next falling edge of `prescale`, so it has a full counter period (two clock cycles) to settle. The output flip-flop takes the terminal flag, which makes `out` rise on the counter edge after state 7.

A change of nsel takes effect at the next reload. The output period in which nsel changes can combine the old P with the new S, so you should ignore that period.

## Reset and latency

While rstb is low, the counter holds state 6 with the terminal flag and `out` low, and the swallow stage is forced high. The prescaler then parks with `prescale` low, so the counter clock is static and the asynchronous reset is released without a clock edge nearby.

After rstb rises, `out` first rises on the 5th clk rising edge that follows, plus the clock-to-output delay. This holds for every N. The swallow stage is clocked through the two input inverters, so the decision point lies about 95 ps after a clk rising edge (typical, 1.6 GHz). An rstb that rises less than about 95 ps after a clk edge still counts that edge as the first, which gives 4 cycles from the next edge. The testbench lets rstb rise half a cycle before a clk edge.

## Clock input stage

Phases 1 to 7 need a dummy equal to the divider's input. Copy the input inverter:

| Device | Model | W (um) | L (um) |
|---|---|---|---|
| XMin_n | sky130_fd_pr__nfet_01v8 | 0.5 | 0.15 |
| XMin_p | sky130_fd_pr__pfet_01v8 | 1.0 | 0.15 |

Load the dummy's output with the same second stage (nfet 1.0 um and pfet 2.0 um, L = 0.15 um) and 1 fF of wire, so that its Miller charge matches as well.

The TSPC nodes are dynamic, so the divider needs a running clock. It counts right at 250 MHz at the slow, hot corner, the lowest clock tried.

## Results

All figures come from `benches/blocks/divider_tb.sp` at typical (tt, 1.8 V, 27 C), schematic with junction areas and wire estimates. The clock comes through a kit inverter (sky130_fd_sc_hd__inv_12, 58 ps 20 to 80% rise) loaded by four sampler clock pins and 50 fF. The output drives two sky130_fd_sc_hd__inv_2 inputs. Each case measures three output periods.

| Clock | N | Cycles per period | Miscounts | Latency (cycles) | Clock to out (ps) |
|---|---|---|---|---|---|
| 800 MHz | 10 | 10, 10, 10 | 0 | 5 | 557 |
| 800 MHz | 11 | 11, 11, 11 | 0 | 5 | 562 |
| 800 MHz | 12 | 12, 12, 12 | 0 | 5 | 557 |
| 800 MHz | 13 | 13, 13, 13 | 0 | 5 | 562 |
| 800 MHz | 14 | 14, 14, 14 | 0 | 5 | 557 |
| 800 MHz | 15 | 15, 15, 15 | 0 | 5 | 562 |
| 800 MHz | 16 | 16, 16, 16 | 0 | 5 | 557 |
| 1.6 GHz | 10 | 10, 10, 10 | 0 | 5 | 553 |
| 1.6 GHz | 16 | 16, 16, 16 | 0 | 5 | 553 |

The supply power is 0.187 mW at 800 MHz and N = 16, averaged over two output periods. It includes the clock input stage.

The clock-to-output delay is 5 ps longer at odd N, where the swallow stage switches on the launching edge. It is constant for a given N, so it only shifts the loop's static phase.

## Speed and corners

The runs below use the testbench netlist with other clock frequencies, ratios or corners, and three output periods per case.

| Corner | Clock | N | Result |
|---|---|---|---|
| tt, 1.8 V, 27 C | 2.0 to 3.2 GHz | 11, 16 | 0 miscounts |
| tt, 1.8 V, 27 C | 3.4 GHz | 11, 15, 16 | 0 miscounts |
| tt, 1.8 V, 27 C | 3.6 GHz | 16 | 0 miscounts |
| tt, 1.8 V, 27 C | 3.6 GHz | 11 | counts 10, swallow missed |
| tt, 1.8 V, 27 C | 4.0 and 4.8 GHz | 11, 16 | no output |
| ss, 1.71 V, 125 C | 250 MHz | 11 | 0 miscounts |
| ss, 1.71 V, 125 C | 800 MHz and 1.6 GHz | 11, 16 | 0 miscounts, 0.171 mW at 800 MHz, N = 16 |
| ff, 1.89 V, -40 C | 800 MHz and 1.6 GHz | 11, 16 | 0 miscounts, 0.205 mW at 800 MHz, N = 16 |

The highest clock that counts right at typical is 3.4 GHz, a little over twice the 1.6 GHz target. Above it the swallow is missed first, so odd ratios fail before even ones.

## Bench

The sign-off bench `divider` (`benches/divider.py`) clocks the divider from the ring at the ring's highest free-running frequency at each corner. The ring runs in band 0 with vctl at vmid - 0.3 V, the fast end of the control window, and phase 0 reaches the divider through pair 0's phase buffer. The deck is the ring deck with pair 0's whole phase buffer: the bias cell, the replica bias, the ring, the other three pairs' phase buffer input stages, and on phases 0 and 4 the four lanes' sampler clock inputs, 50 fF of wire and the duty detector's devices held off. Phase 0 drives the divider itself and phase 4 the divider's input dummy. The divider's output drives the PFD's div input, with the PFD held in reset, and the top level's wire estimate. The ring is taken from the netlist that signoff hands the bench, so the bench runs the drawn ring unchanged once its extraction is in place. The ring's start-up kick names its internal nodes, and a missing node fails the run.

A short run of the ring deck first reads the frequency of band 0 at that vctl. One transient then steps nsel from 0 to 6. rstb rises 2 ns after the kick, and each nsel change is timed from that frequency to fall about half a period after an output edge. An output period is counted when it lies after the change (by 1 ns or more) and before the next change, so the period in which nsel changes is never counted, and the first period after reset is left out. Each ratio gives three counted periods. A counted period that holds other than exactly N rising edges of phase 0 is a miscount.

The bench prints these figures:

| Figure | Description |
|---|---|
| miscounts | Counted periods over all seven ratios that are not exactly N clock cycles, held to 0 by the row `divider_range` |
| cycles_nN | Phase-0 cycles in each counted period at ratio N, one line a period |
| periods_nN | Counted periods at ratio N |
| worst_count_error | Cycles of the counted period furthest from its N, less N |
| clock_mhz | Mean frequency of phase 0 over the counted windows |
| cpu_s | ngspice CPU of the bench's decks |

A ratio with fewer than three counted periods, a missing output edge or a failed deck stops the bench with an error and a non-zero exit, and no `miscounts` line is printed. Run the bench at one corner with:

```
signoff sim signoff/eggtap.toml divider --corner typical --samples 0
```

`make divider CORNER=fast` does the same at another corner. The figures below come from commit 23ba03a, run with that command at typical, slow and fast, one corner after another on a machine shared with other runs. The wall time is that of the whole command.

| Corner | Phase 0 (MHz) | Counted periods | Miscounts | CPU (s) | Wall (s) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1562.7 | 3 a ratio, each exactly N | 0 | 129 | 130 |
| ss, 1.71 V, 125 C | 1199.7 | 3 a ratio, each exactly N | 0 | 143 | 144 |
| ff, 1.89 V, -40 C | 2028.8 | 3 a ratio, each exactly N | 0 | 223 | 225 |
| ff, 1.89 V, -40 C, run again | 2028.8 | 3 a ratio, each exactly N | 0 | 165 | 167 |

The CPU of a deck depends on the machine's load. The first fast run started at a load average of 5.7, which rose to 12, and the second ran at a load average of about 3. In the second, phase 0 ran at 2027.1 MHz over N = 10, inside the ring's drift after the kick, and at 2028.4 to 2029.3 MHz over the other ratios. In every run the period in which nsel changed kept the old ratio, and each change fell 4.6 to 8.7 clock cycles from the output edges on either side of it. The count transient covers about 370 phase-0 cycles (183 ns at fast, 308 ns at slow) at a 25 ps largest step. The note on the divider bench's CPU gives where the time goes.

## Running the testbench

Run the testbench from a folder whose `.spiceinit` sets `ngbehavior=hsa`, `num_threads=1` and `ng_nomodcheck`:

```
python3 scripts/run_blocks.py divider
```

The testbench prints a line as each case starts, then `cycles_*`, `miscounts_*`, `latency_cycles_*` and `clk_to_out_ps_*` for the case. It ends with `miscounts`, the total over all cases, which must be 0. It takes about 9 minutes on one thread.
