# The off plates' resistors and the CI run's length

The band bank's 24 off plates return to their ring nodes through 0.5 MOhm `res_xhigh_po_0p35` resistors (the note on the off plates). The kit models that resistor as a subcircuit whose body is a behavioural resistance that depends on the voltage across it, and ngspice evaluates it at every iteration. On a 100 ns ring deck the 24 resistors took the run from 20.5 to 21.4 s to 40.8 to 41.1 s of CPU, against 22.8 s with ideal 0.5 MOhm resistors (commit 757b68e, run back to back).

Every deck that holds the ring carries them. In the CI run of commit ad8b8c0 against that of commit 2be817e, the osc bench at typical took 478 s of CPU against 312 s, a phases sample about 200 s against 70 s, a duty sample about 550 s against 280 s, the loop bench's ten-edge run and pre-run at typical 627 s against 414 s, and the model bench at typical 1141 s against 529 s (which also runs every N's lock points). The spec group took 3046 s against 1820 s, the planted faults 866 s against 316 s, and the whole run 66 minutes against 37, past the project's bound of 60 minutes. No bench run passed 20 minutes: the longest were the loop bench at typical (1102 s), the duty bench's ninth and tenth samples (1005 s) and the model bench at fast (996 s).

The model bench at fast reached its 20-minute time-out in a CI run of commit 009fb96, which was stopped after its spec group, with each band sweep as one deck, because every sweep now waits 40 ns for the off plates after a step that turns a band bit off, and its lag runs waited for the lock points' tuning. Each sweep now runs as two decks side by side (codes 0 to 3 and 4 to 7) and the lag runs beside the tuning points, at the curves' estimate of the lock point (0.2 to 3.6 mV from the measured point at fast). `signoff sim` of the model bench at fast then took 336 s of wall time on an otherwise idle machine, and 996 s in CI.

Not tried yet: a cheaper stand-in for the resistor in the decks whose rows do not rest on its voltage coefficient, with a check against the kit's device; fewer of the model bench's decks at once, which held the load average at 42 and 20 GB of the 24 GB at the start of the CI run; and a shorter comparison deck for the osc bench, which took 916 s at fast.
