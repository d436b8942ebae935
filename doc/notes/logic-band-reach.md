# Band search reach too narrow at the fast corner

Against the fast corner's loop model (model bench of the CI run of commit 3c9c6b1), the cocotb case `divide_written_in_ready` ended in FAIL with `band_fail` set after N = 10 was written. At fast, band 7 runs at 758 MHz at vmid, so the fourth count for 500 MHz was 97 edges, one above the upper reach of 96 (1.5 times the target). The control window takes a band from 0.66 to 1.92 times its vmid frequency at the worst corner, so the loop could have locked in band 7 at vctl 1.02 V, where the model bench had already judged bandwidth and phase margin.

The upper reach is now 112 edges (1.75 times the target), which leaves 9% to the slow corner's 1.92. The logic's bench against the three corners' models of that CI run and against the nominal values has no failure with the new limit (`python3 -m tests.logic.bench --parameters ...`), and the out-of-band cases still end in FAIL.
