# Phase buffer with duty trim

The phase buffer is the second buffer stage for one complementary pair of ring phases. Four instances are placed, one for each pair k = 0 to 3, with in_p on ring phase k and in_n on ring phase k+4. Each instance contains two identical paths. In each path a first-stage inverter drives an inner node (mid_p or mid_n), and an output inverter drives the lane clocks. A cross-coupled inverter pair between mid_p and mid_n holds the two paths complementary.

The first stage is large (nfet W 2.46, pfet W 6.4) because its current mismatch sets the spread of the output edges. A smaller first stage on the same mid node load moved the edges by about 7 ps rms over the mismatch samples (see the note on mismatch). The cross-coupled pair is scaled with it, so it holds the same share of the mid node.

The duty cycle is set by static current legs on the two mid nodes, in two independent trims. A pull-down leg on mid_p speeds its falling edge and slows its rising edge, so out_p rises earlier and falls later and its duty cycle rises. A pull-up leg does the opposite.

- The balance trim pulls the two mid nodes in opposite directions. A positive code raises the duty cycle of out_p and lowers that of out_n, so the pair stays complementary.
- The common trim pulls both mid nodes in the same direction. A positive code raises the duty cycle of both outputs. The cross-coupled pair resists this move, so a common leg carries several times the current of a balance leg for the same step.

The trim logic sets the balance code first against the pair and then the common code against the detector's 50% reference, because a common trim made before the pair is balanced turns the pair's difference into a common error.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p | input | Ring phase k from its first-stage buffer, full swing |
| in_n | input | Ring phase k+4, the complement of in_p |
| trim4 to trim0 | input | Balance code, two's complement, CMOS levels |
| trim_half | input | Half a balance step in the positive direction, CMOS level |
| common4 to common0 | input | Common code, two's complement, CMOS levels |
| common_half | input | Half a common step in the positive direction, CMOS level |
| out_p | output | Final phase k |
| out_n | output | Final phase k+4 |
| ibias | input | 5 uA trim bias from `ibias_trimk` of the bias cell, into a diode-connected nfet |
| vdd, vss | supply | 1.8 V and ground |

The subcircuit is `phase_buffer` in `spice/phase_buffer.spice`, with the ports in the order `in_p in_n trim4 trim3 trim2 trim1 trim0 trim_half common4 common3 common2 common1 common0 common_half out_p out_n ibias vdd vss`. Each input drives 8.9 um of gate width (nfet W 2.46 and pfet W 6.4 at L 0.15). The cell uses only kit transistors (163 devices), and it contains no wire estimates.

## Trim codes

Both codes run from -16 to +15 in two's complement. Each trim drives the legs of one direction at a time, so no two legs oppose each other at any code. A positive code turns on the positive legs of its set bits 0 to 3. A negative code turns on a one-unit sign leg and the negative legs of its clear bits 0 to 3, so code -1 is one unit and code -16 is sixteen. Every leg is off at code 0.

| Bits | Balance legs | Common legs |
|---|---|---|
| trim0 to trim3, common0 to common3, code positive | 2^k nfet units pulling mid_p down and 2^k pfet units pulling mid_n up | 2^k nfet units pulling each mid node down |
| trim0 to trim3, common0 to common3 clear, code negative | 2^k nfet units pulling mid_n down and 2^k pfet units pulling mid_p up | 2^k double pfet units pulling each mid node up |
| trim4, common4 set | one nfet unit on mid_n and one pfet unit on mid_p | one double pfet unit on each mid node |
| trim_half, common_half | half an nfet unit (two in series) on mid_p and half a pfet unit on mid_n | half an nfet unit on each mid node |

A leg is a mirror device whose gate is switched to a local reference line when its bit selects it and to its rail otherwise. The sign bit connects each direction's reference to its line or parks the line at the rail (tnq and tpq for positive balance codes, tn4 and tp4 for negative ones, cnq and cp4 for the common trim), so each bit needs only its own inverter and no decoder. Every switch is an nfet where its reference sits low (ibias, vbp and vcp) and a pfet where it sits high (vcn), because the earlier pfet switches on vbp and vcp stayed nearly off at that source level and charged the leg gates in subthreshold. One unit and one half unit of each type that is held off are added where a mid node lacks them, so both mid nodes carry the same leg drains.

The balance trim moves out_p less out_n by the sum of an nfet and a pfet unit in both directions. The common trim uses nfet units above code 0 and pfet units below it. A pfet leg moves the duty less per microampere than an nfet leg, so each negative common unit is two pfets fed from a diode of two units, and the step still differs on the two sides of code 0 (see the results below). The duty bench therefore measures each curve at -16, 0 and +15 and interpolates each side on its own.

The 5 uA from the bias cell enters one nfet diode (W 0.42, L 0.9) that is longer than a leg unit (L 0.5), so a unit leg carries more than the bias current. The balance pfet legs run from a pfet diode fed by three nfet units, and the common legs from their own diodes (vcn and vcp).

## Results at typical

The figures below come from `benches/blocks/phase_buffer_tb.sp` at tt, 1.8 V and 27 C, with 5 uA of trim bias. Each input is driven at 800 MHz from a 50 ps source through a kit `inv_2` cell with 6 fF of wire. The sources are offset by the inverter's 45 ps difference between rise and fall delay into this cell, so in_p and in_n reach the cell complementary. Each output carries four `dfxtp_2` clock pins, 50 fF of wire and a divider input inverter (nfet W 0.5, pfet W 1, L 0.15). Times are taken at 0.9 V in the fourth cycle, and the power is that of the cell's own supply over one period. The bench sweeps all 32 codes of each trim with the other trim at 0, samples the balance trim at 47% and 53% input, and sets each half step alone at code 0.

The input duty cycle at in_p was 50.01% in every 50% case.

| Trim | Code | out_p duty | out_n duty | Complement error | in_p to out_p | Power |
|---|---|---|---|---|---|---|
| balance | -16 | 45.46% | 54.37% | -0.17% | 208 ps | 1.39 mW |
| balance | -1 | 49.69% | 50.13% | -0.19% | 182 ps | 1.07 mW |
| both | 0 | 49.91% | 49.91% | -0.17% | 181 ps | 1.06 mW |
| balance | +1 | 50.14% | 49.68% | -0.18% | 180 ps | 1.07 mW |
| balance | +15 | 54.03% | 45.77% | -0.20% | 156 ps | 1.36 mW |
| common | -16 | 45.93% | 45.91% | -8.17% | 210 ps | 2.29 mW |
| common | -1 | 49.65% | 49.65% | -0.71% | 184 ps | 1.14 mW |
| common | +1 | 50.09% | 50.09% | +0.18% | 178 ps | 1.09 mW |
| common | +15 | 52.95% | 52.97% | +5.93% | 142 ps | 1.67 mW |
| balance, 47% input | 0 | 46.91% | 52.91% | -0.17% | 181 ps | 1.06 mW |
| balance, 47% input | +15 | 50.97% | 48.82% | -0.21% | 157 ps | 1.38 mW |
| balance, 53% input | 0 | 52.91% | 46.91% | -0.17% | 181 ps | 1.06 mW |

The complement error is the sum of the two duty cycles less 100%. Both trims are monotonic over all 32 codes. The balance step of out_p is 0.277% on average from -16 to +15, between 0.223% (0 to +1) and 0.413% (+7 to +8, where the 8-unit leg replaces seven units), and the common step is 0.227%, between 0.176% (0 to +1) and 0.282% (-2 to -1). The step from 0 to -1 is 0.227% (balance) and 0.267% (common), so neither trim jumps at the sign change. A half step moves out_p by 0.137% (balance, out_n by -0.145%) and both outputs by 0.095% (common). The power is highest at common -16 (2.29 mW), where sixteen double pfet units pull both mid nodes up.

Before the legs were split by direction, the step from 0 to -1 was 0.503% (balance) and 0.50% (common) in the same bench, and common -1 drew 2.69 mW. At code 0 the two versions give the same duty, delay and power, because every leg is off.

## Slow and fast corners

The short version of the bench (`full` = 0: codes -16, -1, 0, +1 and +15 of each trim, code 0 at 47% and 53%, and the two half steps) was run at the slow corner (ss, res and cap high, 1.71 V, 125 C, 5.28 uA of trim bias) and the fast corner (ff, res and cap low, 1.89 V, -40 C, 4.98 uA). The typical column comes from the full run above. The source skew stays at its typical value, so the input duty at in_p was 50.10% at slow and 49.78% at fast.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Balance step, mean from -16 to +15 | 0.277% | 0.434% | 0.178% |
| Balance step, 0 to +1 and -1 to 0 | 0.223%, 0.227% | 0.389%, 0.377% | 0.143%, 0.148% |
| Balance range of out_p from code 0 | -4.46% to +4.12% | -6.96% to +6.50% | -2.91% to +2.60% |
| Common step, mean from -16 to +15 | 0.227% | 0.345% | 0.149% |
| Common step, 0 to +1 and -1 to 0 | 0.176%, 0.267% | 0.260%, 0.402% | 0.107%, 0.167% |
| Common range of out_p from code 0 | -3.98% to +3.04% | -6.12% to +4.59% | -2.71% to +1.91% |
| Balance half step of out_p | 0.137% | 0.228% | 0.091% |
| Common half step of out_p | 0.095% | 0.136% | 0.058% |
| out_p and out_n duty at code 0 | 49.91% | 49.86% | 49.62% |
| Complement error at code 0 | -0.17% | -0.27% | -0.75% |
| Delay in_p to out_p at code 0 | 181 ps | 234 ps | 142 ps |
| Supply power at code 0 | 1.06 mW | 0.99 mW | 1.16 mW |
| Highest supply power (common -16) | 2.29 mW | 2.01 mW | 2.62 mW |
| Monotonic over the codes run | yes | yes | yes |

The common step is larger below code 0 than above it at every corner, because the double pfet units of the negative side outweigh the nfet units of the positive side. The duty bench measures each side on its own, so the trim search sees this.

## Mismatch

The spread of the output edges at code 0 was measured in a development deck that drives in_p and in_n from ideal 800 MHz edges through transistor copies of the kit `inv_2` held out of mismatch, with the lane loads of the block bench (tt_mm, seeds 1 to 10, 1.8 V, 27 C). Each of the four edges (out_p and out_n, rising and falling) is timed from the input crossing that causes it, and the spread is taken against the same deck without mismatch.

| Cell | Devices | First stage (nfet, pfet W) | Edge spread, rms | Worst edge |
|---|---|---|---|---|
| earlier cell, decoded trims | 263 | 0.615, 1.6 | 6.67 ps | 17.94 ps |
| this cell | 117 | 2.46, 6.4 | 1.49 ps | 3.58 ps |

Taking one device group at a time out of mismatch in the earlier cell showed that its first-stage inverters set the spread. The legs are off at code 0 and add nothing.

With kit `inv_2` drivers, whose own mismatch is then included, the earlier cell gave 10.37 ps rms (worst 30.73 ps) and this cell gives 1.95 ps rms (worst 6.23 ps). The drivers and loads alone give 1.26 ps rms with a mismatch-free cell of the same structure whose first stage is three times the earlier size.

The table was made before the legs were split by direction. Every leg is still off at code 0 and each mid node carries the same leg drains, so the spread at code 0 was not measured again.

## Trim sequence

`benches/dev/trim_sequence.sp` drives one phase buffer with its lane loads and the duty detector, both codes from kit inverters, and runs the sequence of the trim logic on transistors. Pair 0 starts at about 52.2% and 47.8%. The balance search runs first in mode 0, and the common search then runs in mode 1 on out_p. Each search sets the sign bit and then the four magnitude bits, one decision per code, and reads `cmp` 2 ns after the second `clk` edge that follows a change. A rounding comparison is not included.

| Corner | Balance code | Common code | in_p | out_p | out_n | Within 0.5% |
|---|---|---|---|---|---|---|
| typical | -9 | +2 | 52.22% | 50.01% | 51.20% | no |
| slow | -4 | +2 | 52.34% | 49.86% | 49.29% | no |
| fast | -13 | -2 | 52.06% | 50.22% | 50.88% | no |

At typical the balance search read `cmp` = 1 at code -8, where the pair was already reversed (out_p 49.63%, out_n 50.19% in a static run of that code), and so ended one code too low. The disturbance of the leg reference after an eight-code step and the averager's lag together outlast the 38 ns to the second edge. The common search then ended with out_p at 50.01%, within one step below the detector's trip point of 50.31% at typical, and out_n carried the balance error. At slow each balance code moves the pair by about 1.3%, so the search can bring it no closer than that, and out_n ended 0.71% low. At fast the balance search again ended about two codes low, and the common search left out_p at 50.22% against a trip point of 50.69% measured at code 0. The sequence therefore does not yet meet the 0.5% limit at any corner.

The table above was made with an earlier cell. With the four-times first stage and the two's-complement legs the sequence was run again at typical only (source skew 45 ps). It ended at balance code -13 and common code +6, with in_p at 52.23%, out_p at 50.62% and out_n at 51.52%. The balance search read `cmp` = 1 past the balance point and left out_n about 0.9% above out_p.

With the legs split by direction the same run at typical ends at balance code -9 and common code +4, with in_p at 52.22%, out_p at 50.42% and out_n at 50.69%. The pair now ends 0.26% apart, within one balance step, and out_p ends 0.42% above 50%, below the detector's mode 1 trip of +0.65% in the duty bench. The bench still flags out_n as more than 0.5% from 50%. The slow and fast corners were not rerun.

## Known limits

The step still follows the square of the stage delay, because a constant-gm leg current cannot follow the drive of the first stage, so it runs from 0.178% at fast to 0.434% at slow (balance). The typical step is 0.28%, close to the 0.3% of the plan, and the balance range at fast is about plus or minus 2.7%.

The larger first stage loads the ring's output inverter with 8.9 um of gate width on each input instead of 2.2 um, which slows the input edge and adds to the ring's own spread. The kit `inv_2` driver of the block bench now rises 45 ps slower than it falls into this load.

Over samples 1 to 10 of the duty bench at typical (tt_mm, oscillator deck) the mean step of phase k over the four pairs ran from 0.175% to 0.240% a code (balance) and from 0.225% to 0.302% (common). The step of each code was not measured under mismatch.
