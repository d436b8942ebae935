# Duty detector

The duty detector tells the trim logic whether phase k of a selected pair is high for more than half the period. It passes phase k and phase k+4 through a 4-to-1 pair multiplexer, averages each in a two-section RC filter, amplifies the difference in a resistively loaded preamp, and resolves it in a StrongARM latch on the rising edge of `clk`. Because phase k+4 is the complement of phase k, the averaged difference is 1.8 V times (2D - 1), which is about 10.8 mV for a duty of 50.3%.

In mode 1 the preamp compares phase k alone with a 50% reference instead of phase k+4. A duty shift that is common to both phases of a pair cannot be seen in mode 0, and mode 1 lets the common trim of the phase buffer remove it. Against the reference, 1% of duty is 18 mV, half the pair's 36 mV.

## Ports

| port | direction | function |
|---|---|---|
| `ph0` to `ph7` | in | final phases, one transmission gate on each |
| `sel1`, `sel0` | in | pair select, k = 2 `sel1` + `sel0` picks phase k and phase k+4 |
| `mode` | in | 0 compares phase k with phase k+4, 1 compares phase k with the 50% reference |
| `en` | in | high enables, low powers down and holds `cmp` low |
| `clk` | in | 50 MHz reference, decision on the rising edge |
| `cmp` | out | 1 when phase k has the higher duty (mode 0) or a duty above 50% (mode 1), held until the next rising edge |
| `ibias` | in | 10 uA from the bias cell into a diode-connected nfet |
| `vdd`, `vss` | supply | 1.8 V and ground |

The port order is `ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel1 sel0 mode en clk cmp ibias vdd vss`. When `cmp` is 1 the trim search must lower the balance code of pair k (mode 0) or its common code (mode 1).

## Operation

Every phase sees one minimum transmission gate (nfet 0.42 um, pfet 0.84 um). Only the selected pair is connected to the averagers, so the picked phases also carry the mux node and the first resistor behind the gate. Each averager is 40 kOhm into 80 fF, then 50 kOhm into 9 fF plus the preamp gates (about 70 fF). The preamp output carries a third pole (100 kOhm with 20 fF) that takes most of the 800 MHz ripple off the latch input.

## Reference and mode select

The mux gate passes a high level through its pfet alone and a low level through its nfet alone, so an exact 50% phase averages below vdd/2 by an amount that depends on the two on-resistances. The reference copies that path between the rails. A pfet like the mux gate's (0.84 um) feeds one averager resistor from vdd, an nfet like it (0.42 um) feeds another from vss, and the two meet at the reference node. Both devices are on while `en` is high, at the same gate drive as a picked mux gate. Each resistor is four parallel strings of four 40 kOhm units of the averager's own resistor, because the ratio of two single units would have a mismatch sigma of 0.78%, which is 3.5 mV at the reference. The reference node then passes through copies of C1, R2 and C2, so it is averaged alike.

The b input of the preamp is steered by two transmission gates, from the phase k+4 averager in mode 0 and from the reference in mode 1. Phase k+4 stays connected to its averager in both modes, so no phase changes its load with the mode. The a input passes through an always-on gate and a held-off gate of the same sizes, so both preamp inputs carry the same switch devices. A change of mode is handled like a change of `sel` and is decided by the second rising edge of `clk`.

## Preamp and latch

The preamp pair is 8/1.5 um of `nfet_01v8`, biased by a 1:1 copy of `ibias`. A decision is latched into a NOR latch that is cleared while `en` is low, and `cmp` is driven from it. A change of `sel` or of the duty cycle should be made just after a rising edge of `clk`, as the trim logic does. In the bench every case is settled by the second edge (39.6 ns), which leaves the third edge (59 ns) as margin inside the 70 ns allowed.

In power-down the preamp tail is opened, the latch clock is gated off, every mux gate and both reference devices are off, and `cmp` is held low. The reference draws about 20 uA from vdd whenever `en` is high.

## Offset

The kit gives an A_VT of 3.356 mV um per `nfet_01v8` device. The preamp pair (12 um2 each) therefore has a sigma of 1.37 mV. The StrongARM pair and its cross-coupled devices add about 7 mV at the latch, which the preamp gain (estimated at about 10) reduces to about 0.7 mV, and the load resistors add about 0.2 mV. In mode 0, mismatch in the gates and resistors of the averagers does not move the trip point, because a linear RC filter has unity gain at DC and both paths see the same waveform shifted by half a period at 50% duty. In mode 1 the ratio of the two reference resistors adds, by estimate, about 0.9 mV, and the reference devices a few tenths of a millivolt.

The 800 MHz ripple on each averager output is about 3 mV peak. Because the reference and the phases come from the same loop, the latch always samples at the same point of the ripple, so the ripple leaves a small fixed error rather than noise.

An averaging detector reads the area of a phase, and the lane samplers see its crossing at vdd/2. The two agree only for edges whose shape is symmetric, so the 50% reference error depends on the driver of the phase. It is therefore measured with phase k taken from a phase buffer and its lane loads.

The first table gives the trip point over the kit's mismatch samples (section tt_mm, seeds 1 to 10) and at the corners from `benches/dev/trim_detector_trip.sp`, and the second the 50% reference error at the three corners from `benches/dev/trim_reference.sp`. In the mismatch runs the kit drivers of the bench also carry mismatch, so the spread is an upper bound for the cell. Their mean in mode 1 carries the drivers' own edge error and is not the cell's reference error.

| figure | mode 0 (pair) | mode 1 (reference) |
|---|---|---|
| input-referred offset, mean over 10 seeds | -0.18 mV | +28.65 mV (driver edges) |
| input-referred offset, sigma over 10 seeds | 3.10 mV | 1.98 mV |
| largest single seed | -6.15 mV | +31.94 mV |
| same bench without mismatch, typical | -1.19 mV | +23.87 mV |
| same bench without mismatch, slow | -0.30 mV | +21.25 mV |
| same bench without mismatch, fast | -0.77 mV | +32.25 mV |

| corner | trip duty of phase 0 behind a phase buffer | 50% reference error |
|---|---|---|
| slow (ss, res and cap high, 1.71 V, 125 C) | 49.53% | -8.06 mV (-0.45% of duty) |
| typical (tt, 1.8 V, 27 C) | 50.31% | +5.52 mV (+0.31% of duty) |
| fast (ff, res and cap low, 1.89 V, -40 C) | 50.69% | +13.02 mV (+0.72% of duty) |

A positive error means that an exact 50% phase reads low, so the common trim leaves the phase that much above 50%. The error follows the edge shape of the phase buffer's output over the corners, which the reference cannot copy, and at the fast corner it alone exceeds the 0.5% budget.

## Testbenches

`benches/blocks/duty_detector_tb.sp` drives the eight phases at 800 MHz from shaped sources through kit `inv_2` drivers, each with a 5 fF wire estimate. Each pair threshold is a PWL source, and the `skew` parameter cancels the rise and fall mismatch of the drivers at typical. `clk`, `sel`, `mode` and `en` also come through kit inverters, `ibias` is a 10 uA source, and `cmp` drives the D pin of a `dfxtp_1` clocked by `clk`. Run it with the project's block runner:

```
python3 scripts/run_blocks.py duty_detector
```

Each segment starts 1 ns after a rising edge of `clk` and reverses the expected decision, so a swapped sign fails at once. Segments 10 and 11 compare phase 0 alone with the reference. They step by 2% because these drivers' edges average about 1.3% of duty low against the reference (see the trip benches below).

| segment | mode | pair | duty of phase k and phase k+4 (measured) | expected `cmp` |
|---|---|---|---|---|
| 1 | 0 | 0 | 49.72%, 50.30% | 0 |
| 2 | 0 | 0 | 50.29%, 49.74% | 1 |
| 3 | 0 | 0 | 48.10%, 52.15% | 0 |
| 4 | 0 | 0 | 50.29%, 49.74% (from 48%) | 1 |
| 5 | 0 | 1 | 49.69%, 50.33% | 0 |
| 6 | 0 | 2 | 52.14%, 48.09% | 1 |
| 7 | 0 | 3 | 49.71%, 50.29% (from pair 2 at 52%) | 0 |
| 8 | 0 | 3 | 50.29%, 49.71% | 1 |
| 9 | 0 | 1 | 48.11%, 52.12% | 0 |
| 10 | 1 | 0 | 52.14%, 50.02% | 1 |
| 11 | 1 | 0 | 47.98%, 50.02% | 0 |

The 760 ns transient takes about 4.5 minutes on one core. The trip bench takes about 3 minutes, and the reference bench about 10 minutes at typical.

`benches/dev/trim_detector_trip.sp` finds the trip point of pair 0 in each mode by halving the duty setting over eight decisions, each read 2 ns after the second `clk` edge that follows a change, and measures the duty of phase 0 and phase 4 at the pin at the last setting. The input-referred offset is 1.8 V times (D0 - D4) in mode 0 and 1.8 V times (D0 - 0.5) in mode 1. It uses the same `inv_2` drivers and gives the random offset over mismatch. `benches/dev/trim_reference.sp` runs the mode 1 search with pair 0 taken from a phase buffer at code 0 with its lane loads, and gives the 50% reference error.

## Results

Typical corner (tt, 1.8 V, 27 C), from `benches/blocks/duty_detector_tb.sp`:

| figure | value |
|---|---|
| wrong decisions | 0 of 11, `cmp` low with `en` low |
| decision time, 0.3% step after a 2% setting, and 4% step into mode 1 | 39.4 to 39.6 ns |
| decision time, other steps | 19.4 to 19.6 ns |
| averaged input at the third decision, 49.7% and 50.3% | -12.1 to -10.7 mV and 10.4 to 11.1 mV |
| averaged input against the reference at the third decision, 52.1% and 48.0% (mode 1) | +11.2 mV and -64.8 mV |
| supply power, enabled, mode 0 and mode 1 | 60.7 uW, 60.9 uW |
| supply power, `en` low | 0.68 uW |
| input charge per rising edge as capacitance, selected phase | 3.8 fF |
| the same, unselected phase | 0.70 fF |

The reference adds about 37 uW to the 23.7 uW that the cell drew before, and it runs in both modes so that a change of mode needs no settling of the reference. The selected pair carries about 3 fF more than the other six phases, and in addition it drives up to 23 uA into the 40 kOhm averager resistor. You can set `en` low after the trim search to return all eight phases to the same load.

The decision times above are for steps made at the phase pins. Behind a phase buffer, a search step also waits for the buffer's leg bias, and an eight-code step of the balance trim was not resolved by the second edge (see the phase buffer's trim sequence).

## Trip point in the duty bench

The duty bench (`benches/duty.py`) measures the trip point that the trim search is modelled with. Pair 0 of a phase buffer drives the detector, and the buffer's input duty is programmed in one transient of 388 ns (nineteen reference cycles after the first edge). In mode 0 the input is held at 48.5% for four cycles, stepped to 51.5% for seven and then ramped back to 48.5% over three cycles. The step gives the step response at the next seven edges, solved from the duty change of every cycle since the step because the duty at the detector's inputs does not hold a clean step. The seventh edge is taken as the settled change, and the bench stops with an error when the response still moves by more than 2% of the step over that edge. In mode 1 it is ramped from 47.5% to 52.5% over five cycles. The search's averager starts from a zero difference when `det_en` rises, as both averagers start alike in every detector run.

At each edge the bench records the duty of phase 0 and phase 4 over the cycle before it, the preamp input difference and the decision. The preamp input is fitted as a straight line of the duty, lagged through the measured step response. The decisions bracket the latch's threshold in volts, and the trip is the duty at which the fitted line meets the threshold. Because one ramp step moves the preamp input by 10 mV to 30 mV, the point of the bracket nearest 0 V is taken as the threshold, so the trip carries the comparator's own offset (1.4 mV sigma for the preamp pair, about 0.1% of duty) as its error. The bench stops with an error when one mode's decisions do not change or the fitted gain is far from vdd/100 per % of duty.

| Corner | Mode 0 trip (phase k less phase k+4) | Mode 1 trip (phase k less 50%) | Step response at edges 1 to 4 | Fitted gain, mode 0 and 1 |
|---|---|---|---|---|
| typical | +0.32% | +0.65% | 0.787, 0.959, 0.993, 1 | 18.60 and 18.40 mV/% |
| slow | +0.20% | +0.46% | 0.679, 0.916, 0.982, 1 | 17.74 and 18.10 mV/% |
| fast | +0.01% | +0.68% | 0.852, 0.981, 0.998, 1 | 20.30 and 19.27 mV/% |

The figures come from the duty bench at each corner without mismatch, with the step response normalised to its fourth edge. Over samples 1 to 10 at typical the mode 0 trip ran from +0.20% to +0.66% and the mode 1 trip from +0.54% to +0.97%. Read at seven edges after four settling edges (commit d086245), the step response was 0.783, 0.957, 0.991, 0.998, 1, 1, 1 at typical and 0.674, 0.910, 0.976, 0.993, 0.998, 1, 1 at slow, with trips of +0.32% and +0.65% at typical and +0.20% and +0.45% at slow. Fast was not run with the seven edges. The note on the detector's response at slow compares these with the responses on the real phases.

The decisions are compared with the preamp input at the clock edge, but the latch sees the preamp output, which lags it through the third pole (about 3.5 ns). On a steep part of a ramp the bracket therefore shifts by up to about 8 mV. At fast the mode 0 ramp fell by 48 mV in the cycle before an edge that still decided 1 at -10.6 mV, so the mode 0 trip there is probably about 0.4% too low. `benches/dev/trim_reference.sp` gave a mode 1 trip of +0.31% at typical and -0.45% at slow. That bench drives phase 0 through other buffers and loads, and the difference at slow is not explained yet.

The trip is measured with pair 0 selected, and the search takes it for all four pairs. Measuring each pair's own trip in the same way takes three more detector runs of 268 ns, each with the stand-in buffer on phases k and k+4 and `sel` at k. The detector run took 174 s of CPU at typical in the run of commit 0c4c1e4 (`make duty-decisions`), where the whole flow up to the search took 313 s, so the bench would need about 520 s more CPU a run, or about 6800 s over the thirteen duty runs of CI. Beside the bench's two decks they would make five decks at once, and after them they would add at least 175 s of wall time, against the bench's 300 s to 430 s in CI. This is not done. The decision runs below show each pair's own trip on the real phases instead.

## Decisions on transistors

`make duty-decisions` checks the trim search's decisions on transistors at typical. It runs the duty bench twice through `signoff sim` (`scripts/duty_decisions.py`), with `EGGTAP_DUTY=balance-decisions` and then `EGGTAP_DUTY=common-decisions`, so that each run keeps the 20 minutes of a bench run. Each run goes through the bench's own flow (lock point, curves, detector run and the RTL's search) and then, for each pair, runs the detector on transistors at the pair's final code and one code each side. The balance search is run in mode 0 at common code 0, and the common search in mode 1 at the final balance code. The pairs searched before the pair under test hold their final codes and the later pairs code 0, as in the search. The bench prints the decision on transistors beside that of the search's model (`tests/logic/detector.py`) for the same codes, and the number of disagreements. The script exits with 1 when any decision disagrees.

The deck (`DetectorOscillator` in `eggtap/deck.py`) is the oscillator deck with the duty detector itself on the eight phases in place of its phase-pin devices, its reference through the top level's two-inverter buffer, and the logic's inverter on `cmp`. vctl is forced to the lock point, and every code, `sel` and `mode` are held from the run's own operating point, so no trim leg settles inside the run. The averager's nodes start at vdd/2, as in the detector run. det_en is held low while the ring starts and rises at 4.062 ns plus k eighths of a period for pair k, near the middle of a high half of phase k, because a square wave that starts into the averager elsewhere in its cycle adds a step of its own (the note on the decision runs' start). The rise of det_en stands for the change of codes, so the first reference edge comes 19.7 ns later, and `cmp` is read on the third rising edge of `ref_clk`, where the logic samples it. The read is refused unless `cmp` holds one logic level from 2 ns after the second edge to the read. The model is started at the trip point and read after two edges, as the averager starts at a zero difference.

The ring is not locked to the reference in this deck, so the latch samples the 800 MHz ripple at another point of its cycle than on the chip. By estimate, the third pole (2 ns) passes about a tenth of the preamp inputs' ripple to the latch.

At typical the search ended at balance +1 and common -1 for every pair. The balance runs gave these decisions (run of commit 0c4c1e4, `make duty-decisions`). The transistor input is phase k less phase k+4 from the rise of det_en to the deciding edge, and the averaged difference is that of the preamp inputs at the deciding edge, ripple included.

| pair | code | cmp, transistors | cmp, model | model input less trip | transistor input | averaged difference |
|---|---|---|---|---|---|---|
| 0 | 0 | 1 | 0 | -0.279% | +0.021% | +2.57 mV |
| 0 | +1 | 1 | 1 | +0.196% | +0.393% | +8.82 mV |
| 0 | +2 | 1 | 1 | +0.670% | +0.837% | +16.42 mV |
| 1 | 0 | 1 | 0 | -0.301% | +0.005% | +2.34 mV |
| 1 | +1 | 1 | 1 | +0.157% | +0.371% | +8.44 mV |
| 1 | +2 | 1 | 1 | +0.615% | +0.812% | +15.82 mV |
| 2 | 0 | 0 | 0 | -0.320% | -0.043% | +1.43 mV |
| 2 | +1 | 1 | 1 | +0.149% | +0.363% | +8.34 mV |
| 2 | +2 | 1 | 1 | +0.619% | +0.789% | +15.58 mV |
| 3 | 0 | 0 | 0 | -0.355% | -0.042% | +1.49 mV |
| 3 | +1 | 1 | 1 | +0.074% | +0.352% | +8.10 mV |
| 3 | +2 | 1 | 1 | +0.503% | +0.775% | +15.47 mV |

Pairs 0 and 1 disagree at code 0. They decided 1 at +0.021% and +0.005%, and pairs 2 and 3 decided 0 at -0.043% and -0.042%, so the mode 0 trip on these phases lies below +0.021% and +0.005% for pairs 0 and 1 and between -0.043% and +0.36% for pairs 2 and 3. Taken alike, as the four pairs are at typical without mismatch, it lies between -0.04% and +0.01%, against the +0.32% that the duty bench measures on its stand-in phase buffer with pair 0 selected. With a trip there the search would end at code 0 on every pair, which leaves each pair within 0.05% instead of 0.35% to 0.39% apart.

The common runs gave these decisions in the same run. The transistor input is phase k less 50%.

| pair | code | cmp, transistors | cmp, model | model input less trip | transistor input | averaged difference |
|---|---|---|---|---|---|---|
| 0 | -2 | 0 | 0 | -0.289% | +0.201% | -6.72 mV |
| 0 | -1 | 0 | 1 | +0.002% | +0.532% | -0.67 mV |
| 0 | 0 | 1 | 1 | +0.293% | +0.840% | +5.28 mV |
| 1 | -2 | 0 | 0 | -0.306% | +0.188% | -7.03 mV |
| 1 | -1 | 0 | 0 | -0.015% | +0.515% | -0.87 mV |
| 1 | 0 | 1 | 1 | +0.276% | +0.834% | +5.10 mV |
| 2 | -2 | 0 | 0 | -0.297% | +0.177% | -7.30 mV |
| 2 | -1 | 0 | 0 | -0.014% | +0.499% | -1.17 mV |
| 2 | 0 | 1 | 1 | +0.270% | +0.827% | +5.03 mV |
| 3 | -2 | 0 | 0 | -0.327% | +0.173% | -7.49 mV |
| 3 | -1 | 0 | 0 | -0.050% | +0.501% | -1.19 mV |
| 3 | 0 | 1 | 1 | +0.228% | +0.825% | +5.00 mV |

Pair 0 disagrees at its final code, where the model's input lies 0.002% above its trip. The mode 1 trip lies between +0.53% and +0.83% for every pair, which holds the duty bench's +0.654%. On transistors the selected phase runs 0.10% to 0.14% below the model's common curve at code -1 (+0.532% against +0.656% for pair 0), and the pair's difference 0.01% to 0.13% below the balance curve at codes 0 and 1. The cause was not run on its own. The detector's mux node and averager resistor load only the selected pair, while the curve runs carry the unselected phase-pin devices on every phase, and the curve runs measure 3.75 ns after 3 ns where these runs measure the 36 ns before the deciding edge.

The run took 2343 s of CPU and 702 s of wall time for the balance search and 2084 s and 615 s for the common search, of which the twelve decision runs took 2030 s and 1832 s on four cores, so `make duty-decisions` took 4427 s of CPU and 22 minutes of wall time on a shared machine.

`python3 scripts/duty_decisions.py --half` on commit 45f0071 repeated the 24 decisions with the same figures and added the rounding step of each search, at the SAR code with its half bit set. It printed the averaged difference over the ring period before the deciding edge as well.

| pair | balance 0 and half: cmp, transistors and model | transistor input | common -1 and half: cmp, transistors and model | transistor input |
|---|---|---|---|---|
| 0 | 1, 0 | +0.249% | 0, 1 | +0.637% |
| 1 | 1, 0 | +0.236% | 0, 1 | +0.629% |
| 2 | 1, 0 | +0.222% | 0, 1 | +0.625% |
| 3 | 1, 0 | +0.209% | 0, 1 | +0.614% |

All eight rounding decisions disagree, so on transistors every rounding step would go the other way, toward balance 0 and common 0. Over the ring period before the deciding edge, the balance runs' averaged difference crosses 0 mV between codes 0 and 1 at +0.001% to +0.008% for the four pairs, and the latch turned over between -0.81 mV and +0.06 mV. That run took 2428 s of CPU and 676 s of wall time for the balance search and 2577 s and 716 s for the common search, 5005 s and 23 minutes in all.

Part of the difference comes from the way the duty bench reads its trip. It brackets the decisions on the preamp input at the clock edge, where the 800 MHz ripple of the two averagers adds up, while the latch sees the preamp output behind the third pole. In the detector run of the balance search's run, the preamp input at each of its thirteen edges lay 1.2 mV to 5.1 mV below its mean over the ring period before the edge, which moves the trip up by about 0.2%. The rest, about 0.1%, has not been traced. The stand-in buffer's inputs come from kit inverters at a programmed duty, while the ring drives the real buffers.
