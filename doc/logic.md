# Logic

The logic runs on the 50 MHz reference clock `ref_clk`. It sequences start-up, searches the ring's band, trims the duty cycle of each pair, detects lock and loss of lock, and holds a small register block. It is synthesisable SystemVerilog in `rtl/`, one module a file, with `eggtap_logic` as the top.

| module | function |
|---|---|
| `eggtap_logic` | top, reset synchroniser (asserted at once, released on `ref_clk` after two flip-flops) |
| `edge_counter` | 5-bit Gray counter on `div_clk`, brought to `ref_clk` by two flip-flops, giving the divided edges of each reference cycle |
| `sequencer` | state machine, band search, the shared cycle timer and the saturating 8-bit edge count |
| `lock_detector` | window check and running difference |
| `trim_search` | balance and common trim searches with their rounding steps, the 40 trim code registers and the 8 half-step bits |
| `registers` | register port and sticky flags |

Only `edge_counter`'s Gray counter runs on `div_clk`. A Gray code changes one bit per edge, so a sample taken during a change is off by one edge at most, and the count per reference cycle is the difference of two samples. The synthesised logic holds 149 flip-flops (yosys generic synthesis), 8 of which drive the half-step outputs. Static registers load only on an enable, and the counters are shared between the band search and the lock windows.

## Sequence

| state | code | action | leaves when |
|---|---|---|---|
| RESET | 0 | codes to their reset values, `preset` high, `pfd_en` low, `en` and `rstb` low | `rst_n` released |
| BIAS | 1 | `en` high, wait 256 cycles, divider held in reset | count done |
| BAND | 2 | binary search of 3 bits, then a fourth count at the final code | fourth count from 48 to 104, else `band_fail` and FAIL |
| LOCK | 3 | `preset` low and `pfd_en` high together | lock for 4 windows, or `lock_fail` and FAIL after 32 windows |
| TRIM | 4 | balance then common trim of each pair, each ended by a rounding comparison | 4 pairs done |
| READY | 5 | lock monitored | loss of lock with `auto_recal`, or `start` written |
| FAIL | 6 | `preset` high, `pfd_en` low, status held | `start` written, or one retry if `auto_recal` |

Every count in BAND waits 32 cycles after the band code changes and then counts divided edges over 64 reference cycles, so the search takes 384 cycles. The target is 64 edges. A higher code adds capacitance and lowers the frequency, so the trial bit is kept while the count is above 64. The search therefore ends on the slowest band that still runs faster than the target at vmid, and the loop locks with vctl a little above vmid. The fourth count at that code must lie from 48 to 104 (`REACH_LOW` and `REACH_HIGH` in `rtl/sequencer.sv`).

A count above 64 means that the loop must slow the band, and a count below 64 that it must speed the band up. The window takes every band from about 1.48 times its vmid frequency at the bottom to about 0.5 times at the top, because the bands differ only in capacitance. The least reach is 1.48 times upward (band 0 at fast, a count of 43) and 0.52 times downward (band 7 at slow, a count of 122).

| corner | bottom of the window | top of the window | bands | source |
|---|---|---|---|---|
| typical | 1.50 | 0.50 | 0 and 7 | ring guide, range table |
| slow | 1.48 | 0.52 | 0 and 7 | ring guide, range table |
| fast | 1.48 to 1.51 | 0.49 | every band | model bench run at fast (Verification) |

A search ends on a count of at most about 71 in bands 0 to 6, because adjacent bands lie 8 to 11% apart at fast. It ends in band 7 for every target below band 7's vmid frequency, and there N = 10 at the fast corner counts highest, 97 (band 7 at 758 MHz for 500 MHz, reached at vctl 1.019 V). A count below 64 comes only from band 0, when every band runs slower than the target. The upper limit of 104 therefore lies 7% above the highest count and 15% inside the least downward reach, and the lower limit of 48 lies 10% inside the least upward reach. Every count that the limits admit can be reached within the window at every corner, and a target beyond that sets `band_fail`. The window's ends come from the model's ±0.3 V about vmid, not from the pump's measured compliance. The edge count saturates at 255, so a far-off band never reads as near.

A write that is accepted and changes N, the band override or its enable restarts the sequence at BAND from any state after BIAS. In BAND the search starts again from its first count, because `nsel` and the override change at once. A write during BIAS is taken when BAND is entered. Entering BAND clears `lock`, `cal_done`, `band_fail`, `lock_fail` and `trim_fail`. A loss of lock in TRIM or READY sets the sticky flag, and with `auto_recal` it restarts the sequence at BAND. From FAIL, `auto_recal` allows one retry. The retry count clears when READY is reached or `start` is written.

With the band override enabled, BAND skips the three search counts and makes only the fourth count at the override code. With the trim override set, LOCK goes straight to READY and the trim registers keep the values written to them.

## Lock detector

The reference cycles after LOCK is entered are cut into windows of 64 cycles, which run on through TRIM and READY. A window is good when it holds 64 ± 1 divided edges, because in lock the divided edge sits within picoseconds of the reference edge that closes the window and may fall on either side of it. The detector also keeps a running difference of divided edges and reference cycles, summed window by window from the first good window. `lock` rises after four windows in a row that are good and keep the difference within ±1.

A window that is not good, or that takes the difference outside ±1, drops `lock`, restarts the difference at zero and sets the sticky loss flag if `lock` was high. A loop at 792 MHz with N = 16 reads 63 or 64 in every window, but its difference leaves ±1 within three windows, so it never reads as locked. A loop that lost two reference edges reads one bad window and is locked again after four good ones.

## Trim search

| signal | meaning |
|---|---|
| `trim<k>[4:0]` | balance trim of pair k, two's complement from −16 to +15, 0 is no correction, a positive code raises phase k's duty and lowers phase k+4's |
| `common<k>[4:0]` | common trim of pair k, two's complement, a positive code raises the duty of both outputs |
| `trim_half[k]` | adds half a balance step to pair k, high only in its rounding step |
| `common_half[k]` | adds half a common step to pair k, high only in its rounding step |
| `sel[1:0]` | pair under test |
| `mode` | 0 compares phase k with phase k+4, 1 compares phase k with the 50% reference |
| `cmp` | 1 when phase k is above its comparison, so the code must go down |

For each pair in turn, the balance trim is searched in mode 0 and then the common trim in mode 1, at the final balance code. The balance trim runs first because a common trim made on one output of an unbalanced pair turns the pair's difference into an error common to both. Each search is a successive approximation on the offset-binary form of the code. It starts at code 0, keeps the sign bit equal to `cmp` and each lower trial bit equal to the inverse of `cmp`, and ends on the highest code c at which `cmp` is 0, so the balance point lies between c and c + 1.

A rounding comparison then picks the nearer of the two codes. The logic sets the pair's half bit (`trim_half` in mode 0, `common_half` in mode 1) at code c and reads `cmp` once more. If `cmp` is 1, the duty at c + 1/2 is already above the target and the result is c. If `cmp` is 0, the result is c + 1, held at +15. The half bit is cleared as the result is stored, in the same cycle that the search moves on. The result is therefore within half a step of the balance point, as far as the half leg gives exactly half a step. A half leg that gives 0.4 of a step moves the rounding point to c + 0.4, so a result can then be 0.6 of a step off.

The codes, the half bits, `sel` and `mode` change just after a rising reference edge. The detector decides on the second rising edge after a code step and `cmp` moves a few hundred picoseconds later, so the logic samples `cmp` on the third edge (parameter `READ_EDGE`). The first trial of each search follows the rise of `det_en` or a change of `sel` or `mode`, which also moves the averager by a few millivolts of its own, so there `cmp` is sampled on the fourth edge (`FIRST_READ_EDGE`). The note on the detector's response at slow gives the measured responses. A search of five trials and the rounding comparison takes 19 cycles, and the whole trim 152 cycles. `trim_fail` is set when a search ends at −16, or when its rounding would go above +15, because the balance point may then lie outside the range.

At 0.3% a step for each output, the balance trim leaves the pair's difference within ±0.3% of the detector's trip point, and the common trim leaves phase k within ±0.15% of 50% plus the detector's offset in mode 1.

## Ports

| port | direction | function |
|---|---|---|
| `ref_clk` | in | 50 MHz reference |
| `rst_n` | in | reset, active low, asynchronous assertion |
| `div_clk` | in | divided ring clock |
| `cmp` | in | duty detector decision |
| `addr[3:0]`, `wdata[7:0]`, `we` | in | register write, captured on the rising edge of `ref_clk` |
| `rdata[7:0]` | out | register at `addr`, one cycle after the address |
| `en` | out | bias enable |
| `preset` | out | vctl preset to vmid |
| `pfd_en` | out | PFD released |
| `rstb` | out | divider reset, active low |
| `band[2:0]` | out | band code |
| `nsel[2:0]` | out | N − 10 |
| `trim0` to `trim3`, `common0` to `common3` | out | trim codes |
| `trim_half[3:0]`, `common_half[3:0]` | out | half-step bits of the rounding comparison, one for each pair |
| `sel[1:0]`, `mode`, `det_en` | out | detector pair, mode and enable |

Every output comes from a flip-flop on `ref_clk`. For the flow, `cmp` needs an input delay of a few hundred picoseconds after the rising edge, `div_clk` is a clock of its own with a false path to the `ref_clk` domain except through the Gray code, and the reset release into the `div_clk` domain is asynchronous.

## Registers

| address | name | access | bits |
|---|---|---|---|
| 0 | CONTROL | read and write | 0 `start` (reads 0), 1 `auto_recal`, 2 band override enable, 3 trim override |
| 1 | DIVIDE | read and write | N, 10 to 16, reset value 16 |
| 2 | BAND | read and write | 2:0 band override code, reset value 3 |
| 3 | STATUS | read, write 1 to clear bits 5 and 6 | 0 `lock`, 1 `cal_done`, 2 `band_fail`, 3 `lock_fail`, 4 `trim_fail`, 5 sticky loss of lock, 6 `bad_write` |
| 4 | STATE | read | 2:0 state code, 6:4 current band |
| 5 to 8 | BALANCE0 to BALANCE3 | read and write | balance trim, sign-extended to 8 bits |
| 9 to 12 | COMMON0 to COMMON3 | read and write | common trim, sign-extended to 8 bits |

A write is refused when N lies outside 10 to 16, a band code is above 7, a trim lies outside −16 to +15 (as a signed byte) or is written in TRIM, where the search would overwrite it, or the address is 4 or 13 to 15. A refused write changes nothing but `bad_write`. `start` restarts the sequence at BAND from READY or FAIL and is ignored elsewhere.

## Verification

You run every check with `python3 -m tests.logic.bench` from the project's root, with the Python packages of `build/venv` on the path. It runs the reset test and then the cases of the cocotb bench in Icarus against the loop model of `model/`, in four Icarus runs at once that each take every fourth case, prints its progress and the failed checks, and ends with `unknown_outputs = N` and `failures = N`. You can run one case with `--case NAME`, another RTL folder with `--rtl DIR` and another corner's loop values with `--parameters FILE.json`, a file of `LoopParameters` fields with each band as a pair of vctl and frequency lists. Without that file the bench uses nominal values: eight bands at 1300 MHz × 0.82^code at vmid (0.75 V), each falling in proportion to an overdrive of 0.45 V there, and the first-cut pump and filter (16 µA, 5.5 kΩ, 64 pF, 3 pF).

The reset test (`tests/logic/reset_tb.sv`, run by `python3 -m tests.logic.reset`) leaves every input unknown until reset, then drives a divided clock 0.2% slower than the reference, a random `cmp` and random register writes with fixed seeds, resets again after the writes, and counts unknown output bits at both edges of every reference cycle.

| case | what must hold |
|---|---|
| normal_sequence | N = 16 at 50 MHz reaches READY, the search takes 384 cycles and picks the slowest band faster than 800 MHz, lock holds for 10 windows, status reads `lock` and `cal_done` alone |
| trim_on_curves | four pairs (52.2% and 47.8%, both at 48.85%, both at 50.67%, 51.13% and 48.46%) end on the codes that the rounding rule gives, the first pair ends within ±0.5%, and the half bits are high for eight rounding steps of 3 cycles, each for its own pair and mode alone |
| out_of_bands_high, out_of_bands_low | reference at 150 MHz with N = 16 and at 15 MHz with N = 10 end in FAIL at band 0 and band 7 with `band_fail` alone, FAIL holds, and `start` runs the search again |
| lock_never_comes_once, lock_never_comes_retry | a pump that gives no charge times out after 32 windows with `lock_fail`, and with `auto_recal` retries exactly once |
| divide_written_in_ready | N = 10 written in READY restarts at BAND, clears `lock` and `cal_done`, and relocks on the band for 500 MHz |
| refused_divide_write | N = 17 and N = 9 written in READY set `bad_write` alone, and lock holds |
| divided_edge_on_reference, divided_edge_late, divided_edge_early | a divided edge 0, +5 and −5 ps from the reference edge keeps lock for 20 windows with no loss |
| slipping_from_start | a divided clock at 792 MHz / 16 never reads as locked and ends in `lock_fail` |
| slipping_in_ready_held, slipping_in_ready_recal | the same slip starting in READY drops lock for good, without `auto_recal` in READY and with it in FAIL after one retry |
| lost_edges_held, lost_edges_recal | two reference edges missing at the logic set the sticky flag, and lock returns within eight windows in READY, or after a recalibration with `auto_recal` |
| reset_mid_sequence | a reset in BAND and in TRIM returns the outputs to their reset values at once, and the sequence then completes |
| divide_ten_written_in_band, divide_sixteen_written_in_band | N = 10 written during the second count of a search at N = 16, and N = 16 during one at N = 10, start the search again, so that LOCK comes 386 cycles after the write, and the loop locks in the band for the new N |
| band_override_enabled_in_band | the override of the band next to the searched one (code 1 on the nominal values), enabled during the second count, gives the fourth count alone, so that LOCK comes 98 cycles after the write, and locks in that band |
| fourth_count_lowest, fourth_count_below_lowest | a divided clock that gives 48 and 47 edges in every 64 cycles enters LOCK at band 0, and ends in FAIL at band 0 with `band_fail` alone |
| fourth_count_highest, fourth_count_above_highest | 104 and 105 edges enter LOCK at band 7, and end in FAIL at band 7 with `band_fail` alone |
| fourth_count_lowest_locks, fourth_count_highest_locks | band 0 counting 48.5 and band 7 counting 103.5, in loop values whose bands span exactly the least reach (1.48 to 0.52 times their vmid frequency), reach READY in that band with `lock` and `cal_done` alone |
| band_override_restart | in READY, an override code written while the override is off changes nothing, enabling it restarts with the fourth count alone (96 cycles) in the band next to the searched one, a new code does the same, the same code restarts nothing, and disabling it runs the whole search. The two writes that move the band by one code also print the relock (below) |
| trim_override | trims written in BIAS and the trim override give READY straight from LOCK with no half bit raised, and the outputs and registers keep the written codes |
| start_in_ready | `start` written in TRIM is ignored, and in READY it clears `lock` and `cal_done` and runs the whole search and trim again to the same band and codes |
| loss_in_trim_recal | two reference edges lost during TRIM with `auto_recal` restart at BAND before the trim ends, with `det_en` and the half bits low, and the sequence ends in READY with the search's codes and the sticky flag |
| trim_write_in_trim | trim writes as the search starts and during it set `bad_write` and leave the search's codes, and a trim write in READY is taken |

The case `band_override_restart` prints one line for each write that moves the band by one code, with the reference cycles from the edge at which the register takes the write until the model's phase error stays within 40 ps (the lock row's rule, with 20 cycles or more after it), and the cycle at which `lock` rises. The errors run up to READY, so a loop that slips before READY has not relocked, and the line then says so in place of a count. The bench passes these lines on, and the model bench prints each count as `relock_cycles` (the model guide gives the details). The relock is printed only and gates no case.

The lost reference edges are removed from the logic's clock alone, so the loop model stays locked while the logic counts two reference cycles fewer. The fourth-count cases read the limits from `rtl/sequencer.sv` of the RTL under test, and drive a divided clock whose edges keep clear of the reference edges, so that every count is exact.

A case that fails on the design as it stands is kept in the bench's list of misses (`LISTED_MISSES` in `tests/logic/bench.py`) with the reason. The bench prints it as missed and leaves it out of `failures`. A listed case that passes counts as a failure until it is taken off the list. The list is empty at present.

| run | result |
|---|---|
| `make logic` (`python3 -m tests.logic.bench`), commit a9d87f6, nominal loop values, Icarus 13.0, cocotb 2.1.0 | `unknown_outputs = 0`, 31 of 31 cases pass, no listed miss, `failures = 0`, 93 s wall and 196 s of CPU in four Icarus runs on a shared machine |
| `make logic`, commit 112a46b, nominal loop values | `unknown_outputs = 0`, 31 of 31 cases pass, `failures = 0`, relock from band 2 to 1 in 192 cycles and back in 168, `lock` rising 417 and 353 cycles after the writes, 99 s wall and 132 s of CPU |
| the same on a copy of commit a9d87f6 patched with `tests/faults/band_search_wrong_way.patch` | 21 of 31 cases missed, `failures = 21`, 66 s wall, 179 s of CPU |
| `signoff sim signoff/eggtap.toml model --corner fast --samples 0`, commit a9d87f6 | fourth counts 97.0, 88.2, 80.8, 74.6, 69.3, 64.7 in band 7 for N = 10 to 15 and 65.4 in band 6 for N = 16, every one within 48 to 104 and reached at vctl 0.825 to 1.019 V; the logic bench on the fast corner's values 31 of 31, `logic_failures = 0`; 805 s of CPU, 359 s wall |
| `pytest tests/logic` (trim search in Icarus, fourth-count limits), after the merge of the read-edge case on the present detector's response | 28 passed, and the read-edge case as its one listed miss (expected to fail), 9 s |

In the fast run the bands' frequencies at vmid − 0.3 V, vmid (0.819 V) and vmid + 0.3 V were 2077.5, 1405.7 and 688.1 MHz for band 0 and 1141.3, 757.8 and 370.2 MHz for band 7. The model bench runs this bench against each corner's loop values (row `calibration`), and the logic has not been through the flow, so its slack and power are not known.

## Trim search on measured curves

The duty bench runs the RTL's own trim search in Icarus with `python3 -m tests.logic.trim_search INPUT.json OUTPUT.json`. It forms `cmp` at each rising reference edge while `det_en` is high, from a linear averager driven by the detector's input as it was held before that edge, and moves `cmp` a latch delay after the edge. Each change of the input adds its response's fraction of its size at the first, second and later edges, and is complete after the last listed edge. A change of `sel` or `mode` and the rise of `det_en` can each have a response of their own, and a code step takes `step_response`. The input file holds:

| key | content |
|---|---|
| `pairs` | four objects, pair 0 first |
| `pairs[k].balance_curve_pct` | phase k's duty less phase k+4's, in %, at balance codes −16 to +15 (32 values) |
| `pairs[k].common_curve_pct` | phase k's duty in % at common codes −16 to +15 at the final balance code (32 values), or an object `{base_pct, balance_slope_pct, common_slope_pct}` that gives it as base + slope × code for both codes |
| `pairs[k].trip_offset_pct` | `[mode 0, mode 1]`, the input in % of duty at which `cmp` trips |
| `pairs[k].half_balance_pct` | change of the mode-0 input when `trim_half` is set at code 0, optional |
| `pairs[k].half_common_pct` | change of phase k's duty when `common_half` is set at code 0, optional |
| `step_response` | fraction of the settled change reached at the 1st, 2nd, ... rising edge after a code step |
| `responses` | optional object with a list of fractions like `step_response` for any of `enable`, `select` and `mode`, each taken as `step_response` when left out |
| `start_difference_pct` | optional averaged difference in % of duty when `det_en` rises (0 when both averagers start alike); when left out the averager is taken as settled at the first trial |
| `cmp_delay_ps` | delay of `cmp` after the deciding edge, 300 ps if left out |

A half step that is left out is taken as half the change of the curve from c to c + 1 (from 14 to 15 at code 15). The measured half step is added at whatever code the rounding comparison is made. `trim_half` moves phase k and phase k+4 apart by equal amounts, so in mode 1 it would add half of `half_balance_pct` to phase k's duty, although the logic never sets it there.

The output file gives for each pair the final `balance` and `common` codes, the difference and duty that the curves give there, and the codes tried in order (`balance_trials`, `common_trials`, with the rounding trial listed as c + 0.5), followed by `trim_fail` and the number of cycles. A missing or garbled input stops the run with exit code 2 and writes no output.

`tests/faults/trim_cmp_second_edge.patch` makes the search sample `cmp` on the second edge after a code step (`READ_EDGE` of 2, the first trial of each search unchanged), so that it acts on the detector's first-edge decision. The wrong decision comes at the trial of ±8, whose first-edge reading still carries a share of the step from code 0, and the rounding comparison then recovers most of it. `tests/logic/test_trim_search.py` runs four pairs whose balance points lie at −6.25, +0.4, +6.3 and −0.4 codes, and requires the patched search to miss the first and the third by more than one code. It runs the case with three step responses:

| step response at edges 1 to 5 | RTL | patched search |
|---|---|---|
| 0.787, 0.959, 0.993, 1 (present detector, duty bench at typical, `make duty` on commit d4a2132) | −6, 0, +6, 0 | −6, 0, +8, 0 |
| 0.76, 0.943, 0.986, 0.997 (first cut's averager, 14 ns time constant) | −6, 0, +6, 0 | −8, 0, +8, 0 |
| 0.505, 0.852, 0.961, 0.991, 1 (an 8-code balance step on the real phases at slow, response runs of commit ab774d4) | −6, 0, +6, 0 | −8, 0, +8, 0 |

With the present detector's averager at typical the patched search ends on the RTL's code for the first pair and misses only the third, whose first-edge level lies 0.004 of a code below the trip. That case is a listed miss, run as an expected failure that must keep failing. The first-cut case shows that the test sees the fault when the averager is slower, and the slow corner's 8-code step on the real phases shows that it sees the fault with the response that the search meets there.
