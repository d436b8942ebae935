# Lock that is not held

The loop bench took lock as the first of 20 reference cycles in a row within 40 ps, and the phase errors of a run end at its first cycle slip. A settling run that stayed within 40 ps from cycle 47 to 79 and then drifted away therefore printed `lock_cycles = 47` and passed, and the comparisons with the model averaged over the edges that were left, fewer than 60, without saying so.

The fix has three parts:

- Lock is the first cycle from which every later error stays within 40 ps, with at least 20 cycles after it. The model and the loop bench use the same function (`model.lock_index`), and a run that drifts out of 40 ps before its end gives no lock figure.
- Every run must give exactly the edges that it was made for, or the bench stops with an error: 131 for the 130-cycle settling run, 61 for the 60-cycle run from 50 ps, 10 for the transistor edges and 130 for the whole-deck run.
- Each comparison with the model refuses fewer edges than it is made over: 60 for the settling run, the run from 50 ps and the whole-deck run, and all 10 for the transistor edges. A flat floor of 60 would refuse the transistor edges at every corner.

`tests/test_loop.py` runs a settling run that locks, holds and drifts, a settling run and a transistor run that each lose one edge, and each comparison fed one edge short. The new rule gave the same lock cycles as the old one on the loop bench's settling run at fast (39 cycles, `signoff sim signoff/eggtap.toml loop --corner fast --samples 0` on commit d4a2132) and on the model's relock and phase-step runs of the model tests. The model bench at the three corners has not been run with it.
