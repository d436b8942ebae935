# Model bench past its time-out at the fast corner

In the CI run of commit d204aa6 the model bench at fast was stopped at its 20-minute time-out while it measured the pump's charge, so bandwidth, phase margin and calibration gave no figure at fast. Its decks ran one after another, and the ring-lag runs had added about 180 s of CPU, with eight runs sharing the cores.

The bench now runs its independent decks side by side (the tuning points at vmid and at the bottom of the window, the three charge offsets and the two lag runs), and its time-out is 30 minutes. In the CI run of commit 20ef125 it took 1283 s, 1187 s and 1536 s of wall time at typical, slow and fast, so it still passes 20 minutes when the machine is shared.

With the tuning curves on the ring deck (the note on the ring deck) the bench took 320, 293 and 384 s of wall time at typical, slow and fast in the CI run of commit 0315a29, and its time-out, like the duty bench's (401 to 428 s at the corners, 297 to 415 s for the samples), is 20 minutes again.
