# Band search reach too narrow at the fast corner

Against the fast corner's loop model (model bench of the CI run of commit 3c9c6b1), the cocotb case `divide_written_in_ready` ended in FAIL with `band_fail` set after N = 10 was written. At fast, band 7 runs at 758 MHz at vmid, so the fourth count for 500 MHz was 97 edges, one above the upper reach of 96 (1.5 times the target). The control window takes a band from 0.66 to 1.92 times its vmid frequency at the worst corner, so the loop could have locked in band 7 at vctl 1.02 V, where the model bench had already judged bandwidth and phase margin.

The upper reach is now 112 edges (1.75 times the target), which leaves 9% to the slow corner's 1.92. The logic's bench against the three corners' models of that CI run and against the nominal values has no failure with the new limit (`python3 -m tests.logic.bench --parameters ...`), and the out-of-band cases still end in FAIL.

## Limits set again from the band's own reach

The 0.66 and 1.92 above are the band's vmid frequency over the target that the window can still bring to the target, not the band's own range. Read as the band's range, 0.66 would mean that no count above 97 can lock, and the lower limit of 63 would throw away the upward reach. The band's own range, taken from the ring guide's range table and from the model bench at fast (every band), is 1.48 to 1.51 times its vmid frequency at the bottom of the window and 0.49 to 0.52 times at the top, so the window can reach counts from 43 to 122 at every corner. The limits are now 48 and 104: 10% inside the upward reach, 7% above N = 10's 97 at fast and 15% inside the downward reach. The model bench prints every N's fourth count against the limits that it reads from `rtl/sequencer.sv`. The cases `fourth_count_lowest_locks` and `fourth_count_highest_locks` lock band 0 at 48.5 counts and band 7 at 103.5 counts in loop values that span exactly that least reach.
