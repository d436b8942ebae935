# Phase buffer with duty trim

The phase buffer is the second buffer stage for one complementary pair of ring phases. Four instances are placed, one for each pair k = 0 to 3, with in_p on ring phase k and in_n on ring phase k+4. Each instance contains two identical paths. In each path a small first-stage inverter drives an inner node (mid_p or mid_n), and an output inverter drives the lane clocks. A cross-coupled inverter pair between mid_p and mid_n holds the two paths complementary.

The duty cycle is trimmed by static current legs on the two mid nodes. A pull-down leg on mid_p speeds its falling edge and slows its rising edge, so out_p rises earlier and falls later. Positive codes pull mid_p down and mid_n up, which raises the duty cycle of out_p and lowers that of out_n. Negative codes do the opposite. Both edges of each output move, in opposite directions, so the delay of the rising edge changes by only about half the change in high time.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p | input | Ring phase k from its first-stage buffer, full swing |
| in_n | input | Ring phase k+4, the complement of in_p |
| trim4 to trim0 | input | Duty trim code, two's complement, CMOS levels |
| out_p | output | Final phase k |
| out_n | output | Final phase k+4 |
| vdd, vss | supply | 1.8 V and ground |

The subcircuit is `phase_buffer` in `spice/phase_buffer.spice`, with the ports in the order `in_p in_n trim4 trim3 trim2 trim1 trim0 out_p out_n vdd vss`. It uses only kit transistors, and it contains no wire estimates.

## Trim code

The code c runs from -16 to +15. One unit leg moves the duty cycle by about 0.3% of the 800 MHz period. The sign is decoded inside the cell with NAND and NOR gates into one enable for each magnitude bit and sign.

| Code | Legs enabled |
|---|---|
| 0 | none |
| +1 to +15 | trim[3:0] units pulling mid_p down and mid_n up |
| -1 to -16 | inverted trim[3:0] plus one unit, pulling mid_p up and mid_n down |

Every leg is off at code 0, so both paths see the same load there. A leg is a mirror device whose gate is connected to the local bias (vbn or vbp) when it is enabled and to its rail when it is not. The bias is one long-channel pfet into an nfet diode, mirrored once more for the pfet legs, and it runs whatever the code. The settling time after a code change was not simulated, because the bench sets each code before its transient starts.

## Results at typical

The figures below come from `benches/blocks/phase_buffer_tb.sp` at tt, 1.8 V and 27 C. Each input is driven at 800 MHz from a 50 ps source through a kit `inv_2` cell with 6 fF of wire. The sources are offset by the inverter's 26 ps difference between rise and fall delay, so in_p and in_n reach the cell complementary (input complement error 0.05%). Each output carries four `dfxtp_2` clock pins, 50 fF of wire and an inverter (pfet W 2, nfet W 1) in place of the divider's input. Times are taken at 0.9 V in the third cycle, and the power is that of the cell's own supply over one period.

| Input duty | Code | out_p duty | out_n duty | Complement error | in_p to out_p | Power |
|---|---|---|---|---|---|---|
| 50.02% | -16 | 45.14% | 54.69% | -0.18% | 288 ps | 0.66 mW |
| 50.03% | -8 | 47.60% | 52.24% | -0.15% | 273 ps | 0.63 mW |
| 50.03% | -1 | 49.72% | 50.30% | 0.02% | 260 ps | 0.61 mW |
| 50.03% | 0 | 50.03% | 50.03% | 0.06% | 258 ps | 0.61 mW |
| 50.03% | +1 | 50.30% | 49.73% | 0.03% | 256 ps | 0.61 mW |
| 50.03% | +8 | 52.26% | 47.74% | 0.00% | 246 ps | 0.63 mW |
| 50.03% | +15 | 54.25% | 45.60% | -0.15% | 234 ps | 0.66 mW |
| 47.02% | -16 | 42.08% | 57.75% | -0.17% | 288 ps | 0.66 mW |
| 47.02% | -8 | 44.57% | 55.27% | -0.16% | 273 ps | 0.63 mW |
| 47.03% | -1 | 46.71% | 53.31% | 0.02% | 260 ps | 0.61 mW |
| 47.03% | 0 | 47.03% | 53.03% | 0.06% | 258 ps | 0.61 mW |
| 47.03% | +1 | 47.29% | 52.73% | 0.03% | 256 ps | 0.61 mW |
| 47.03% | +8 | 49.23% | 50.76% | 0.00% | 246 ps | 0.63 mW |
| 47.03% | +15 | 51.20% | 48.64% | -0.16% | 234 ps | 0.66 mW |
| 53.02% | -16 | 48.19% | 51.63% | -0.18% | 288 ps | 0.67 mW |
| 53.03% | -8 | 50.63% | 49.22% | -0.15% | 272 ps | 0.63 mW |
| 53.03% | -1 | 52.73% | 47.30% | 0.02% | 260 ps | 0.61 mW |
| 53.03% | 0 | 53.03% | 47.03% | 0.06% | 258 ps | 0.61 mW |
| 53.03% | +1 | 53.30% | 46.72% | 0.02% | 256 ps | 0.61 mW |
| 53.03% | +8 | 55.29% | 44.72% | 0.01% | 246 ps | 0.63 mW |
| 53.03% | +15 | 57.30% | 42.55% | -0.15% | 234 ps | 0.65 mW |

The complement error is out_p's high time less out_n's low time, as a share of the period. The bench also sweeps all 32 codes at 50% input, and the out_p duty cycle rises at every step.

| Figure | Value |
|---|---|
| Mean trim step, code -16 to +15 | 0.294% |
| Smallest and largest step | 0.227%, 0.346% |
| Trim range from code 0 | -4.89% to +4.22% |
| Complement error at code 0 | 0.06% |
| Complement error, any code | -0.18% to 0.06% |
| Delay in_p to out_p at code 0, rising and falling | 258 ps, 258 ps |
| Highest supply power | 0.665 mW |
| Failed measurements | 0 |

From the steps above, a 47% input reaches 50% near code +11 and a 53% input near code -10. The largest step is the carry from +7 to +8 and from -9 to -8, where the 8-unit leg takes over from seven single units.

A separate edge check with the same sources and loads at code 0 gave 75 ps and 33 ps at in_p and 122 ps and 94 ps at out_p (rise and fall, 10 to 90%). The leg bias draws 2.5 uA in the nfet reference and 3.8 uA in the pfet branch (operating point of the bias devices alone). The bench runs for about 4 minutes.

## Slow and fast corners

Variants of the same deck with the slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V, -40 C) models were run for codes -16, -1, 0, +1 and +15 at 50% input.

| Figure | Slow | Fast |
|---|---|---|
| Mean trim step | 0.442% | 0.224% |
| Trim range from code 0 | -7.40% to +6.31% | -3.70% to +3.24% |
| Monotonic over the five codes | yes | yes |
| out_p and out_n duty at code 0 | 48.85% | 50.67% |
| Complement error at code 0 | -2.29% | +1.35% |
| Delay in_p to out_p at code 0 | 342 ps | 195 ps |
| Highest supply power | 0.60 mW | 0.74 mW |

At code 0 both outputs are shifted alike, so the complement error is twice that shift. The duty detector compares the two phases of a pair, so it cannot see this common shift, and the trim cannot remove it. The shift comes from the balance of pfet and nfet strength in the two inverter stages and in the kit inverters that drive the bench, which moves with temperature. Its share from each source was not separated. The 0.3% complement limit is met at typical only, and the common shift at the corners is the main open point of the cell.
