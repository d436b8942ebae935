# Duty detector

The duty detector tells the trim logic whether phase k of a selected pair is high for more than half the period. It passes phase k and phase k+4 through a 4-to-1 pair multiplexer, averages each in a two-section RC filter, amplifies the difference in a resistively loaded preamp, and resolves it in a StrongARM latch on the rising edge of `clk`. Because phase k+4 is the complement of phase k, the averaged difference is 1.8 V times (2D - 1), which is about 10.8 mV for a duty of 50.3%.

## Ports

| port | direction | function |
|---|---|---|
| `ph0` to `ph7` | in | final phases, one transmission gate on each |
| `sel1`, `sel0` | in | pair select, k = 2 `sel1` + `sel0` picks phase k and phase k+4 |
| `en` | in | high enables, low powers down and holds `cmp` low |
| `clk` | in | 50 MHz reference, decision on the rising edge |
| `cmp` | out | 1 when phase k has the higher duty, held until the next rising edge |
| `ibias` | in | 10 uA from the bias cell into a diode-connected nfet |
| `vdd`, `vss` | supply | 1.8 V and ground |

When `cmp` is 1 the trim search must lower the code of pair k.

## Operation

Every phase sees one minimum transmission gate (nfet 0.42 um, pfet 0.84 um). Only the selected pair is connected to the averagers, so the picked phases also carry the mux node and the first resistor behind the gate. Each averager is 40 kOhm into 80 fF, then 50 kOhm into 9 fF plus the preamp gates (about 70 fF). The preamp output carries a third pole (100 kOhm with 20 fF) that takes most of the 800 MHz ripple off the latch input.

The preamp pair is 8/1.5 um of `nfet_01v8`, biased by a 1:1 copy of `ibias`. A decision is latched into a NOR latch that is cleared while `en` is low, and `cmp` is driven from it. A change of `sel` or of the duty cycle should be made just after a rising edge of `clk`, as the trim logic does. In the bench every case is settled by the second edge (39.6 ns), which leaves the third edge (59 ns) as margin inside the 70 ns allowed.

In power-down the preamp tail is opened, the latch clock is gated off, every transmission gate is off and `cmp` is held low.

## Offset

The kit gives an A_VT of 3.356 mV um per `nfet_01v8` device. The preamp pair (12 um2 each) therefore has a sigma of 1.37 mV. The StrongARM pair and its cross-coupled devices add about 7 mV at the latch, which the preamp gain (estimated at about 10) reduces to about 0.7 mV, and the load resistors add about 0.2 mV. The expected input sigma is about 1.6 mV, so 3 sigma is just under 5 mV. Mismatch in the gates and resistors of the averagers does not move the trip point, because a linear RC filter has unity gain at DC and both paths see the same waveform shifted by half a period at 50% duty.

The 800 MHz ripple on each averager output is about 3 mV peak. The two ripples are in antiphase, and because the reference and the phases come from the same loop the latch always samples at the same point of the ripple. After the preamp pole this leaves an estimated systematic error of about 1 mV at the input.

## Testbench

`benches/blocks/duty_detector_tb.sp` drives the eight phases at 800 MHz from shaped sources through kit `inv_2` drivers, each with a 5 fF wire estimate. Each pair threshold is a PWL source, and the `skew` parameter cancels the rise and fall mismatch of the drivers. `clk`, `sel` and `en` also come through kit inverters, `ibias` is a 10 uA source, and `cmp` drives the D pin of a `dfxtp_1` clocked by `clk`. Run it with the project's block runner:

```
python3 scripts/run_blocks.py duty_detector
```

The 640 ns transient takes about 3.5 minutes on one core. Each segment starts 1 ns after a rising edge of `clk` and reverses the expected decision, so a swapped sign fails at once.

| segment | pair | duty of phase k (measured) | expected `cmp` |
|---|---|---|---|
| 1 | 0 | 49.72% | 0 |
| 2 | 0 | 50.29% | 1 |
| 3 | 0 | 48.10% | 0 |
| 4 | 0 | 50.29% (from 48%) | 1 |
| 5 | 1 | 49.69% | 0 |
| 6 | 2 | 52.14% | 1 |
| 7 | 3 | 49.71% (from pair 2 at 52%) | 0 |
| 8 | 3 | 50.29% | 1 |
| 9 | 1 | 48.11% | 0 |

## Results

Typical corner (tt, 1.8 V, 27 C), from `benches/blocks/duty_detector_tb.sp`:

| figure | value |
|---|---|
| wrong decisions | 0 of 9, `cmp` low with `en` low |
| decision time, 0.3% step after a 2% setting | 39.6 ns |
| decision time, other steps | 19.4 to 19.6 ns |
| averaged input at the third decision, 49.7% and 50.3% | -12.2 to -11.1 mV and 10.6 to 11.3 mV |
| supply power, enabled | 23.7 uW |
| supply power, `en` low | 0.70 uW |
| input charge per rising edge as capacitance, selected phase | 3.8 fF |
| the same, unselected phase | 0.70 fF |

The selected pair carries about 3 fF more than the other six phases, and in addition it drives up to 23 uA into the 40 kOhm averager resistor. You can set `en` low after the trim search to return all eight phases to the same load.
