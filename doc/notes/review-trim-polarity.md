# Trim code and detector polarity

The phase buffer and the duty detector each pass their own bench, but neither bench shows that the two cells agree on the direction of a correction. If the trim logic read the code as sign and magnitude, or if cmp were reversed, the search would drive the duty cycle away from 50% and both block benches would still pass. The conventions below close that gap, and `benches/dev/trim_polarity.sp` runs the search on both cells together.

## Conventions

| Item | Convention |
|---|---|
| trim[4:0] | Two's complement, -16 to +15, and code 0 is no correction |
| Positive code | Raises the duty cycle of out_p and lowers that of out_n |
| cmp = 1 | Phase k has the higher duty cycle, so the search must lower the code |

## Search rule

The duty cycle of out_p rises with u = code + 16, the offset-binary form of the code, whose top bit is the inverse of trim4. The search is therefore an ordinary successive approximation on u with the sign bit inverted. You start at code 0, which is already the trial of the sign bit. In each later step the trial bit is set to 1 with the lower bits at 0. The code is changed just after a rising edge of clk, and cmp is read after the second rising edge that follows.

| Step | Trial | Kept value when cmp = 1 | Kept value when cmp = 0 |
|---|---|---|---|
| trim4 | trim4 = 0, lower bits 0 (code 0) | trim4 = 1 | trim4 = 0 |
| trim3 to trim0 | bit = 1, lower bits 0 | bit = 0 | bit = 1 |

The sign bit takes the value of cmp, while each magnitude bit takes its inverse. A search that tried trim4 = 1 first, as an unsigned search would, would test code -16 and pick the wrong half for almost any input. The result is the highest code at which cmp is 0, or -16 if every decision is 1. The detector balances out_p against out_n, so the search leaves out_p between one step below the balance point and the balance point itself.

## Simulation

The deck places one phase buffer (pair 0) and the duty detector at typical (tt, 1.8 V, 27 C). The inputs are driven at 800 MHz by complementary pulse sources through kit `inv_2` cells with the skew correction of `benches/blocks/phase_buffer_tb.sp`. Each output carries four `dfxtp_2` clock pins and 50 fF. The detector takes out_p on ph0 to ph3 and out_n on ph4 to ph7, with sel = 0, en high, clk at 50 MHz through an `inv_2` and ibias from a 10 uA bench source. The trim bits come from sources through `inv_1` cells.

Each case runs as one transient. The run is stopped 2 ns after every decision edge, cmp is read, the next code is set with `alter` and the run is resumed, so the averagers carry their state from one code to the next as they will on the chip. The duty cycles are measured at 0.9 V over eight cycles, 5 ns after the final code is set. You can run the deck with the project's block runner:

```
python3 scripts/run_blocks.py trim_polarity
```

Both cases take 12.7 minutes on one core. The averaged input is the difference of the two averager outputs over the 800 MHz period before the decision edge.

| Input (in_p duty) | Step | Trial code | Averaged input | cmp | Code after the step |
|---|---|---|---|---|---|
| 51.52% | trim4 | 0 | +50.9 mV | 1 | -16 |
| 51.52% | trim3 | -8 | -22.3 mV | 0 | -8 |
| 51.52% | trim2 | -4 | +9.2 mV | 1 | -8 |
| 51.52% | trim1 | -6 | -8.5 mV | 0 | -6 |
| 51.52% | trim0 | -5 | -2.0 mV | 0 | -5 |
| 48.52% | trim4 | 0 | -56.0 mV | 0 | 0 |
| 48.52% | trim3 | 8 | +22.0 mV | 1 | 0 |
| 48.52% | trim2 | 4 | -11.4 mV | 0 | 4 |
| 48.52% | trim1 | 6 | +10.9 mV | 1 | 4 |
| 48.52% | trim0 | 5 | +1.3 mV | 1 | 4 |

| Input (in_p duty) | Final code | trim[4:0] | out_p duty | out_n duty |
|---|---|---|---|---|
| 51.52% | -5 | 11011 | 49.81% | 49.97% |
| 48.52% | +4 | 00100 | 49.66% | 50.18% |

## Result

The two cells agree. In both cases the sign step goes the right way, every cmp matches the sign of the averaged input, and the final codes lie where the phase buffer bench predicts (about -5 for a 1.5% high input and about +5 for a 1.5% low one). A reversed cmp or a sign-and-magnitude reading of the code would have sent the first step into the wrong half of the range.

The 48.52% case misses the one-LSB check by a small margin. Its out_p ends 0.34% below 50%, because the detector already saw out_p above out_n at code 5 (+1.3 mV) and the search then settles at code 4. The complement error of the phase buffer at this code (out_p high time 0.16% shorter than out_n low time) adds about half of itself to that distance. The deck reports this as its one failure.

A copy of the deck with the code fixed from the start of the transient gave out_p and out_n duty cycles up to 0.12% away from the search run at the same code (49.61% and 50.29% at code 4, 49.90% and 49.96% at code 5, 48.52% input). The cause was not separated. Candidates are the settling of the trim leg bias after a code change, which the phase buffer bench does not cover, and the averager current drawn from the phases while the averagers charge.
