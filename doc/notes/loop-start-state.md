# Loop bench started off the chip's band and frequency

The loop bench took its lock point from the band nearest 800 MHz at vmid, read from 5 ns after the ring's kick, before its start-up drift had ended. At typical that was band 3 at 0.730 V, while the logic's search keeps a trial bit at a count of 65 and ends on the faster of the two bands around the target, band 2 at about 0.79 V. The phases, duty and pump benches shared that lock point. The model was also started on the fitted curve's lock point with the filter and the lag settled, while the transistor ring runs on its own deck and had not finished its start-up drift at the first edge.

Fixes:

- The lock point (`eggtap.characterise.lock_point`) reads every band at vmid after the start-up drift, in two decks side by side (codes 0 to 3 and 4 to 7, each deck's first window 27 ns after the kick), and takes the band from `eggtap.model_bench.search_bands`. Where the search can end on two neighbouring codes, the slower code's count lies between 64 and 65 and reads 65 in that share of window phases, so the code that the search ends on more often is taken. Both codes are printed. The likely band's tuning points still run beside the search, and the side point of the line fit now also starts after the drift.
- The model takes `start_offset_hz` (`model.phase_step`) and then starts settled where its band runs that far from the lock frequency.
- Beside the ten-edge run, the loop deck runs again at the lock point with the PFD held in reset, and phase 0's frequency from 24 to 40 ns less the fit's at the lock point is printed as `start_difference_mhz` and `start_difference_pct`. The model is compared with the transistor edges from that frequency (`agreement_transistors_pct`) and, for comparison, from the fit (`agreement_transistors_on_fit_pct`).

The first version read the start frequency over the tuning points' own window (27 to 31 ns). At typical (`signoff sim`, commit a63c112) it gave -0.176 MHz (-0.022%), and the model started there agreed with the transistor edges within 6.4% against 4.3% from the fit. The 4 ns windows of that same run from 11 to 31 ns read 799.5 to 800.5 MHz, so a window of about three periods does not resolve a figure of that size, and the run now reads 16 ns. The same scatter is in the three tuning points that the fit rests on, which was not changed, because they lie in the chain to the ten-edge run.

## Runs

`signoff sim signoff/eggtap.toml loop --samples 0` on commit 09f6723, one corner at a time, while other work held the load average at 5 to 30 on the eight cores:

| figure | typical | slow | fast |
|---|---|---|---|
| band that the search ends on, its count at vmid | 2, 68.60 | 0, 67.09 | 6, 65.35 |
| next slower band's count at vmid | 61.91 | 58.77 | 60.61 |
| vctl at the lock point (V), K_vco there (GHz/V) | 0.7895, -1.460 | 0.7427, -1.384 | 0.8304, -1.401 |
| start difference (MHz, %) | -0.189, -0.024 | -0.230, -0.029 | -0.037, -0.005 |
| model against the ten transistor edges, started on the fit (%) | 4.3 | 14.2 | 2.4 |
| the same, started at the measured frequency (%), `agreement_pct` | 6.6 | 17.2 | 2.9 |
| model against the settling run (%) | 1.0 | 1.1 | 1.6 |
| model against the settling run from 50 ps (%) | 14.6 | 10.4 | 14.2 |
| lock (reference cycles), largest error after it (ps) | 44, 38.2 | 52, 37.4 | 39, 34.6 |
| settling run against the transistor edges (%) | 4.0 | 15.5 | 2.3 |
| supply power with the full flip-flops (mW) | 12.008 | | |
| CPU (s), wall time (s) | 1725, 792 | 1186, 694 | 1777, 1167 |

At slow and fast the band and lock point are the ones the nearest-band rule gave, and every figure but the start difference and the agreement with the transistor edges equals that of the CI run of commit 2be817e. At typical the loop now starts in band 2 at 0.7895 V instead of band 3 at 0.7305 V. There the lock moved from 47 to 44 cycles, the small step's agreement from 11.3% to 14.6%, the agreement with the transistor edges started on the fit from 3.9% to 4.3%, and the power from 13.185 to 12.008 mW, because the ring's current falls as vctl rises.

The start difference is small at every corner, and the transistor ring runs slower than the fit. Started there, the model agrees less well with the transistor edges at all three corners, because the transistor loop pulls its error down faster than the model from the first edges on. At slow the difference reaches 172.5 ps at the tenth edge (142.5 ps from the fit). The settling run, whose ring is the fit with no lag, differs from the same transistor edges by 15.5% at slow, against 1.1% between the model and the settling run. So what remains at slow lies in the ring's response to vctl after a 1 ns step, not in its starting frequency. At typical the ring in the start run ran at 801.9 MHz from 2 to 10 ns, 800.1 MHz from 10 to 18 ns and 799.8 MHz after 18 ns, so the drift left inside the first reference period (the first reference edge comes at 9.6 ns) is worth a few picoseconds. The model's lag is fitted to a 10 mV step at the lock point, and whether it holds for the first cycles of a 1 ns step has not been run.
