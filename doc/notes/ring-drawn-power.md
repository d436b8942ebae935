# Drawn ring's power against the slow corner's margin

Wider ring loads make the drawn ring fast enough at the slow corner, but at typical the band search then locks 800 MHz at a vctl near vmid in a band with more bank capacitance, or lower in band 0, and the ring, the replica and the first stages (whose tails share vbn) draw more current. Each run below is the loop bench at typical (`power_mw`, lock point) with the model bench and the osc bench at slow, on the extraction of the drawing with those sizes, run one corner at a time with `signoff sim`.

| loads (x 6.72 um) | first-stage tails (um) | band and vctl at typical | power at typical (mW) | slow: band 0 at vmid, fourth count at N = 16 | slow: logic cases against the model |
|---|---|---|---|---|---|
| 1.0 | 120 | not run | not run | 593 MHz, 47.4 (below the limit of 48) | not run |
| 1.3 | 120 | band 1, 0.773 V | 14.98 | 706 MHz, 56.5 | none failed |
| 1.3 | 92 | band 1, 0.780 V | 14.18 | 717 MHz, 57.4 | not run |
| 1.15 | 104 | band 0, 0.779 V | 13.55 | 660 MHz, 52.8 | none failed |
| 1.1 | 109 | band 0, 0.762 V | 13.71 | 640 MHz, 51.2 | `band_override_enabled_in_band` and `band_override_restart` failed: band 1 could not hold 800 MHz in LOCK |
| 1.2 | 100 | band 0, 0.796 V | 13.43 | 680 MHz, 54.4 | none failed |

The first-stage tails are narrowed with the loads, so that the first stages keep the current of the first sizing at the higher vbn. Power is not monotonic in the load width because the lock point at typical moves within band 0: a faster band 0 reaches 800 MHz at a higher vctl, where the cells draw less. Once band 1 runs faster than the search's count of 65 at vmid (1.3 times), the search ends on band 1 and the lock falls back near vmid. The sizes are now 1.2 times, with 0.075 mW left under the power row at typical and band 1's count at vmid about 62 against the 65 that would move the search to band 1. The wiring on each ring node (about 48 fF, half of it to vss from the bus shields) is what costs the current, so a drawing with less wiring on the ring nodes is the next step if either margin must grow.
