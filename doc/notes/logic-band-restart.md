# Band search ignored a write of N made during the search

In BAND a write that changed N or the band override raised `restart`, and `go_band` followed it, but the next state was BAND again. The sequencer set up the band and its timer only on entry from another state, so the search ran on from where it was while `nsel` had already changed, and it decided its bits at two ratios. In the logic's bench on the nominal loop values, N = 10 written during the second count of a search at N = 16 ended on band 3 instead of 4, N = 16 written during a search at N = 10 ended in FAIL with `band_fail`, and the override of code 1 enabled during a search ended on the searched band 2.

The sequencer now has an `enter_band` term, high on a restart in any state after BIAS and on the step from BIAS to BAND. It starts the timer and sets up the band (code 4, or the override with the fourth count alone) exactly as an entry from another state does. The three cases `divide_ten_written_in_band`, `divide_sixteen_written_in_band` and `band_override_enabled_in_band` fail on the former RTL and pass on the present one (`python3 -m tests.logic.bench --rtl DIR`, commit 328a50b and its parent).
