# Relock after a band change misses its stretch row on the chip's sequence

The relock row counts the reference cycles from the write that moves the band by one code until the phase error stays within 40 ps, with 20 cycles or more after it. It is now measured in the logic's bench against each corner's model, in the case `band_override_restart` at N = 16 (the model guide, relock in the logic's bench). Run on commit 112a46b with `signoff sim signoff/eggtap.toml model --corner CORNER --samples 0`, it takes 159 to 196 cycles at every corner, against 150:

| corner | band change | relock (reference cycles) | `lock` rises (cycles after the write) |
|---|---|---|---|
| typical | 2 to 1, then 1 to 2 | 161, 177 | 353, 353 |
| slow | 0 to 1, then 1 to 0 | 196, 184 | 353, 353 |
| fast | 6 to 5, then 5 to 6 | 167, 159 | 353, 353 |

The logic bench passed all 31 cases in each run (`logic_failures = 0`).

## Cause

The write restarts the sequence at BAND, where the override gives the fourth count alone at the new code. That count holds the preset on and the PFD in reset for 96 cycles, so LOCK releases the loop 97 cycles after the write. The loop then locks from vmid towards a lock point up to one band step away, which took another 62 to 99 cycles in these runs. The closed-loop band switch that the model ran before skipped both the count and the preset, and gave 60 to 109 cycles (CI run of commit 7ac10d6), for a sequence the chip never runs.

## Fix

None yet. The row is a stretch row and gates nothing, so the design was not changed. No shorter sequence has been tried, such as a shorter count for an override write or a preset nearer the new band's lock point.
