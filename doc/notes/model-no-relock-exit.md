# Model bench voided its figures when the loop did not relock

With the planted fault "zero resistor at a tenth", the model bench found no relock after a band step and exited with an error (CI run of commit 3c9c6b1). signoff then read no figure of that run, so `phase_margin` gave an error instead of a failure and the fault was not caught.

A loop that does not relock is an outcome of the loop, not of the bench. The bench now prints `relock_cycles` as one cycle past the 300 it models, which no limit admits, keeps its other figures and exits cleanly. On a patched copy at typical the phase margin reads 6.55 to 6.87 degrees and the row fails, and the CI run of commit 20ef125 catches the fault.

The relock now comes from the logic's bench, where the band is changed in BAND as the chip does it (the note on the relock sequence). A band change that does not relock prints no `relock_cycles` and says so plainly, and the bench still keeps its other figures and exits cleanly. With the typical values of the CI run of commit 2be817e and R at a tenth, the case `band_override_restart` reported no relock for either change and passed its checks, because the lock flag reads window counts and rose at 417 and 353 cycles after the writes (`python3 -m tests.logic.bench --case band_override_restart --parameters FILE` on commit 6cfc3d9). On a copy of commit a86f30b with that patch, `signoff sim signoff/eggtap.toml model --corner typical --samples 0` read phase margins of 5.88 to 6.17 degrees, so `phase_margin` fails, said that neither band change relocked, printed no `relock_cycles` (the row reads as not measured) and kept `logic_failures = 0`. The slow and fast corners were not run with the patch.
