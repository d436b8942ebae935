# Bench decks outnumbering the cores

The CI run of commit 20ef125 took 81 minutes against 60. signoff runs eight benches at once and each bench ran its independent decks side by side, so about twenty ngspice runs shared the eight cores at the start of the run. A run on a bench's longest chain got a fraction of a core: the loop bench at fast ran 23 minutes, and a planted fault, which signoff runs on two slots for its three corners, took 20 minutes because the model bench's decks ran one round after another at a fraction of a core each. A ring deck holds about 0.9 GB and the whole chip 1.2 GB, so more decks side by side would also have run the 24 GB machine out of memory.

Every ngspice run now takes one of eight lock-file slots shared by all the bench runs on the machine, and the decks on a bench's longest chain (the loop bench's lock point and transistor edges, and the model bench's rounds) look for a free slot ten times as often as the rest. The first CI run with slots and no such priority (commit 068342e, stopped after its spec group) showed why the priority is needed: the loop bench's pre-run waited six minutes behind decks that no row waited for, and the spec group took 3697 s.

Files that decks running side by side include (the kit cells and the bench loads) were rewritten by each deck as it was built. With the model bench's decks all started at once, one deck read the kit cells while another was writing them and failed with an unknown subcircuit. These files are now written whole to a scratch name and renamed.

Two cheaper steps were tried and left. A 50 ps step for the detector's run cut its CPU from 201 s to 189 s but moved the pair's trip from +0.32% to +0.52% and made its step response fall at the third edge. A 40 ps step for the loop's whole-chip run at fast took more CPU than the 25 ps step, because the edges set the step.
