# Logic

The logic runs on the 50 MHz reference. It sequences start-up, searches the band, trims the duty cycle of each pair, detects lock and loss of lock, and holds a small register block. It is not built yet. This page fixes the rules that the analog cells and the logic must share, so that the RTL, the cocotb bench and the model are written against them.

## Sequence

| state | action | leaves when |
|---|---|---|
| RESET | codes to register values, `preset` high, `pfd_en` low | `rst_n` released |
| BIAS | wait 256 cycles | count done |
| BAND | binary search of the 3 band bits, then a fourth count at the final code; each count waits 32 cycles and counts divided edges over 64 | final count within the window's reach, else `band_fail` and FAIL |
| LOCK | `preset` low and `pfd_en` high together | lock detector agrees for 4 windows, or after 32 windows `lock_fail` and FAIL |
| TRIM | signed search of each pair's trim from `cmp` | 4 pairs done |
| READY | lock monitored | loss of lock: flag, and restart at BAND if `auto_recal` |
| FAIL | `preset` high, `pfd_en` low, status held | `start` written, or one retry at BAND if `auto_recal` |

A higher band code adds capacitance to the ring and lowers its frequency, so the search must step the code up when the count is above the target.

## Lock detector

A window of 64 reference cycles is in lock when it holds 64 ± 1 divided edges, because in lock the divided edge sits within picoseconds of the reference edge that closes the window. That rule alone accepts a loop that slips cycles slowly: at 792 MHz with N = 16 each window holds 63.4 divided edges and every window passes. The detector must therefore also keep a running difference between divided edges and reference cycles from the first window in lock, never cleared between windows, and declare loss of lock when it leaves ±1. LOCK uses the same running difference, so TRIM and READY are never reached without phase lock.

## Trim code and detector polarity

| signal | meaning |
|---|---|
| `trim[4:0]` of each phase buffer | two's complement, −16 to +15; 0 is no correction; a positive code raises the duty cycle of phase k (`out_p`) and lowers that of phase k+4 |
| one trim LSB | about 0.3% of duty at 800 MHz |
| `sel[1:0]` of the duty detector | pair k: phase k against phase k+4 |
| `cmp` | 1 when phase k's duty cycle is above phase k+4's, so the code must go down |
| decision time | read `cmp` at the second rising reference edge after a change of `sel` or trim |

The `duty` bench must drive the phase buffers with the code sequence of the RTL's search, and the model must take each pair's measured trim curve and the detector's polarity from the block benches.
