# Bench decks outnumbering the cores

The CI run of commit 20ef125 took 81 minutes against 60. signoff runs eight benches at once and each bench runs its independent decks side by side, so about twenty ngspice runs shared the eight cores at the start of the run. A run on a bench's longest chain got a fraction of a core: the loop bench at fast ran 23 minutes, and the planted faults, which signoff runs on two of its slots for each fault's three corners, took 20 minutes, because the model bench ran its decks in three rounds one after another. A ring deck holds about 0.9 GB and the whole chip 1.2 GB of the machine's 24 GB, so a bench cannot simply start more decks at once.

Machine-wide slots were tried: every ngspice run took one of eight lock files, one a core, shared by all the bench runs. In the CI run of commit 068342e the loop bench's pre-run waited six minutes for a slot behind decks that no row waited for, and the spec group took 3697 s. With the loop's chain and the model's rounds looking for a free slot ten times as often (CI run of commit 69b7dbe), the pump bench at typical and slow, a chain of single decks each waiting behind runs with many decks, passed its 20-minute time-out. The slots were taken out again: the decks share the cores through the kernel's scheduler, which gives every run a share while it waits. The loop bench's chain to its ten-edge run now keeps the bench's own priority while every other deck runs at a niceness 10 above its bench (the note on the loop deck).

What stayed: the model bench runs in two rounds with the pump, PFD and lag at vmid (the design review's R5-4), the pump's window points and the loop's settling, power and model runs go beside the decks that need the lock point, the duty detector's run goes beside the lock point and the trim curves, the band search starts from a pair of bands and needs one tuning point for the benches without a settled start, the pump runs measure one cycle after two, and the logic's cases run in four Icarus runs at once. The model's sweep stays one deck for each vctl, so that the first minutes of CI, when every model, oscillator and pump deck starts, stay well inside the machine's memory.

Files that decks running side by side include (the kit cells and the bench loads) were rewritten by each deck as it was built. With the model bench's decks all started at once, one deck read the kit cells while another was writing them and failed with an unknown subcircuit. These files are now written whole to a scratch name and renamed.

Two cheaper steps were tried and left. A 50 ps step for the detector's run cut its CPU from 201 s to 189 s but moved the pair's trip from +0.32% to +0.52% and made its step response fall at the third edge. A 40 ps step for the loop's whole-chip run at fast took more CPU than the 25 ps step, because the edges set the step.
