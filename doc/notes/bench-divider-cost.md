# Divider bench CPU

The divider bench's count transient holds the ring deck with pair 0's whole phase buffer, the divider and the PFD, and runs about 370 cycles of phase 0 at a 25 ps largest step. Three of every ratio's periods are counted (273 cycles over the seven ratios), and the rest is the latency after reset, the first period after reset, the six periods in which nsel changes and a three-cycle tail. Ascending ratios leave out the shortest periods, because the period in which nsel changes keeps the old ratio.

The fast corner's count deck was cut to 20 ns and run by hand with `rusage all`, on the deck of the working tree just ahead of commit 23ba03a, in which the PFD's ref input was tied low. Every variant accepted 990 time points in the 20 ns, so the step sits at its 25 ps bound for most of the run and the CPU follows the devices in the deck.

| Deck | Operating point and set-up (s) | Transient, 20 ns (s) |
|---|---|---|
| as built, PFD ref low | 6.7 to 12.1 | 12.9 to 18.7 |
| PFD ref high | 2.9 | 13.1 |
| no PFD | 2.6 to 3.4 | 12.7 to 13.7 |
| no PFD and no divider | 1.6 | 7.4 |

The spread in each row comes from the machine's load, which moved between runs. The divider's own devices (the TSPC stages and seven kit cells) take about 40% of the transient, and the PFD next to nothing. With ref low the operating point needs true gmin stepping, so the PFD's ref input is held high in the bench, which saves about 5 s. The PFD's div-input stage alone in its place (the devices gated by div and those among the nets they drive) left two nodes floating and took 3% more time points and more CPU, so the whole PFD stays.

The frequency read that times the ratio changes ran on the ring deck for 31 ns with the osc bench's settled start at first (9.8 s at fast in a run ahead of commit 23ba03a), and now runs for 9 ns from the early start (4.1 s at fast in the fast run of commit 23ba03a), since the changes need the frequency within about 1%.
