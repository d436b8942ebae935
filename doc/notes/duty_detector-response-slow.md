# duty_detector: response to the trim search's changes at slow

The trim search read `cmp` on the third reference edge after every change, and the duty bench modelled the averager as settled at the first edge after `det_en`, with a step response normalised to its fourth edge. At slow that reading rests on an averager that may still be moving, so the responses were measured on the real phases without that normalisation.

## Runs

`EGGTAP_DUTY=responses` makes the duty bench find the lock point and then run the oscillator deck with the duty detector on the eight phases (the deck of the decision runs), once for each change that the search makes, with the input after the change 8 codes up and once 8 codes down. `EGGTAP_DUTY_KINDS` picks the kinds, two a bench run, so that each run's four decks keep the bench's 20 minutes:

```
EGGTAP_DUTY=responses EGGTAP_DUTY_KINDS=enable,select signoff sim signoff/eggtap.toml duty --corner slow --samples 0
EGGTAP_DUTY=responses EGGTAP_DUTY_KINDS=mode,trim signoff sim signoff/eggtap.toml duty --corner slow --samples 0
EGGTAP_DUTY=responses EGGTAP_DUTY_KINDS=kick signoff sim signoff/eggtap.toml duty --corner slow --samples 0
```

| kind | before the change | after the change |
|---|---|---|
| `enable` | `det_en` low, averager at vdd/2 | `det_en` high, pair 0, mode 0, balance ±8 |
| `select` | pair 0 in mode 1 at codes 0 | pair 1 in mode 0 at balance ±8, as the search moves to the next pair |
| `mode` | pair 0 in mode 0, balance 0, common ±8 | mode 1 |
| `trim` | pair 0 in mode 0 at balance 0 | balance ±8 |

Every change is made 0.3 ns after a reference edge, three edges after `det_en` rises (except `enable`), and five edges are read after it. The level at each edge is the preamp inputs' difference averaged over the ring period before the edge, so the 800 MHz ripple drops out. The two runs of a kind start alike, so half their difference is the response to the change of input alone, and the fraction at each edge is that difference over its value at the fifth edge. Half their sum less its value at the fifth edge is the part that does not follow the input (the shared part), which holds the kick of the change itself and the averager's common-mode settling.

## Results at slow

Runs on commit ab774d4 (ss, 1.71 V, 125 C, band 0, vctl 0.744 V):

| kind | fraction at edges 1 to 5 | last edge's move | shared part at edges 1 to 4 (mV) | settled change (mV) |
|---|---|---|---|---|
| `enable` | 0.657, 0.912, 0.979, 0.996, 1 | 0.45% | +5.56, +2.36, +0.85, +0.36 | +109.1 and −102.5 |
| `select` | 0.654, 0.909, 0.978, 0.996, 1 | 0.40% | +7.31, +1.91, +0.45, +0.09 | +96.9 and −114.8 |
| `mode` | 0.836, 0.962, 0.991, 0.999, 1 | 0.13% | −0.28, +0.05, −0.01, +0.02 | +63.8 and −56.0 |
| `trim` | 0.505, 0.852, 0.961, 0.991, 1 | 0.95% | +0.39, +0.09, −0.07, −0.10 | +107.9 and −103.7 |

The shared part depends on where in the ring's cycle the change comes, which the chip does not control. Runs of `enable` at code 0, as the search starts, with the whole run moved against the ring's start (commit 3bca7fd), gave these levels less the settled level at each edge:

| `det_en` rises | settled level (mV) | edges 1 to 4 (mV) | `cmp` at edges 1 to 5 |
|---|---|---|---|
| 312 ps later | +0.70 | −8.43, −2.27, −0.67, −0.19 | 0, 0, 0, 1, 1 |
| 625 ps later | +0.51 | −3.14, −0.74, −0.17, −0.14 | 0, 0, 1, 1, 1 |
| 937 ps later | +0.40 | +8.70, +2.65, +0.94, +0.30 | 1, 1, 1, 1, 1 |
| at the same place, averager from 0 V | +0.60 | +0.64, +0.03, +0.11, +0.19 | 1, 1, 1, 1, 1 |

So the shared part at the second edge spans −2.3 to +2.7 mV, and at the third −0.7 to +0.9 mV. An averager discharged to 0 V while `det_en` was low settled faster than one at vdd/2 in this run. In the first row the detector decided 0 on the first three edges and 1 from the fourth, where the settled level lies 0.7 mV above 0.

The averager's own response (`enable`, `select`) matches the duty bench's step response at slow on its stand-in phase buffer, which reads 0.674, 0.910, 0.976, 0.993, 0.998, 1 and 1 at seven edges (commit d086245). An 8-code trim step is slower, 0.852 at edge 2, because the switched legs disturb the phase buffer's leg bias first (the note on the settling of a search step). The `mode` change is the fastest, as it only moves the preamp's b input between two settled averagers.

## The read edge

The search decides on the edge before its read edge. Reading on the third edge leaves, at the deciding edge, 9% of the change for `enable` and `select`, and a shared part of up to 2.7 mV (0.15% of duty), against a preamp offset of 1.4 mV sigma and half a common step of 2.7 mV. The first trial of a search is made at code 0, close to the trip, so the share of the change matters little there, but the shared part does not scale with it. On the third edge it is at most 0.94 mV. The trim search therefore reads the first trial of each search on the fourth edge (`FIRST_READ_EDGE` = 4 in `rtl/trim_search.sv`) and every later trial on the third (`READ_EDGE` = 3), which adds 8 cycles to the trim.

The 8-code step leaves 14.8% of the step at the deciding edge of the second trial, about 1.2 codes, so a balance point within 1.2 codes outside ±8 is misjudged there. The later steps are smaller, and the rounding comparison takes a half step. This was not changed, because the balance points of the runs so far lie within a few codes of 0.

## Duty after the change

The duty bench on commit d086245 (the search reading its first trials on the fourth edge, the averager started at a zero difference, the seven-edge step response), one `signoff sim ... duty --samples 0` run at each corner:

| corner | search's codes, every pair | duty of the 8 phases | CPU | wall |
|---|---|---|---|---|
| slow | balance 0, common −1 | 50.457% to 50.639% | 350 s | 258 s |
| typical | balance +1, common −1 | 50.170% to 50.572% | 444 s | 312 s |

The ten mismatch samples at typical (`--samples 10`, same commit) gave 49.889% to 51.020% over the 80 phases (51.020% in sample 3, 49.889% in sample 4), with 375 s to 453 s of CPU a sample and 259 s to 1010 s of wall time while eight samples and other runs shared the machine (20.6 minutes for the whole command, typical included).

## Not run

The response runs were not made at typical or fast, nor with mismatch. The duty bench forms `cmp` with its own step response for every change (the averager's response on its stand-in phase buffer, read at seven edges after four settling edges and refused when it still moves by more than 2% over the last edge), starts the averager at a zero difference, and does not model the shared part or the slower 8-code step. The averager's level while `det_en` is low on the chip depends on leakage and was not simulated.
