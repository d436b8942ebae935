# The off plates' resistors and the CI run's length

The band bank's 24 off plates return to their ring nodes through 0.5 MOhm `res_xhigh_po_0p35` resistors (the note on the off plates). The kit models that resistor as a subcircuit whose body is a behavioural resistance that depends on the voltage across it, and ngspice evaluates it at every iteration. On a 100 ns ring deck the 24 resistors took the run from 20.5 to 21.4 s to 40.8 to 41.1 s of CPU, against 22.8 s with ideal 0.5 MOhm resistors (commit 757b68e, run back to back).

Every deck that holds the ring carries them. In the CI run of commit ad8b8c0 against that of commit 2be817e, the osc bench at typical took 478 s of CPU against 312 s, a phases sample about 200 s against 70 s, a duty sample about 550 s against 280 s, the loop bench's ten-edge run and pre-run at typical 627 s against 414 s, and the model bench at typical 1141 s against 529 s (which also runs every N's lock points). The spec group took 3046 s against 1820 s, the planted faults 866 s against 316 s, and the whole run 66 minutes against 37, past the project's bound of 60 minutes. No bench run passed 20 minutes: the longest were the loop bench at typical (1102 s), the duty bench's ninth and tenth samples (1005 s) and the model bench at fast (996 s).

The model bench at fast reached its 20-minute time-out in a CI run of commit 009fb96, which was stopped after its spec group, with each band sweep as one deck, because every sweep now waits 40 ns for the off plates after a step that turns a band bit off, and its lag runs waited for the lock points' tuning. Each sweep now runs as two decks side by side (codes 0 to 3 and 4 to 7) and the lag runs beside the tuning points, at the curves' estimate of the lock point (0.2 to 3.6 mV from the measured point at fast). `signoff sim` of the model bench at fast then took 336 s of wall time on an otherwise idle machine, and 996 s in CI.

## Cheaper decks

A stand-in for the kit's resistor is not used, because every resistor of the IP must be the kit's. On a 28 ns ring deck at typical (cells of commit bc72cf7, one deck alone) the 24 resistors took the run from 17.5 s to 32.7 s of CPU with the same 5619 time points and about 18,700 Newton iterations, so the cost is the evaluation of the resistor's behavioural body at every iteration and not a smaller time step. The CPU of a deck also grows with the machine's load: a 30 ns ring deck of the same cells took 7.9 s alone, 12.1 to 12.4 s two at once, 13.0 to 14.0 s four at once and 13.4 to 15.5 s eight at once on the eight cores.

The ring's frequency drifts for about 20 ns after the kick whatever the plates do: in band 2 at typical (the same cells) it fell from 629.7 MHz (2 to 6 ns) to 624.1 MHz with a time constant of about 7 ns while vbn fell 1.8 mV, and starting the off plates at their node's mean level changed no reading by more than 0.03 MHz. So every read that a lock point rests on still waits SETTLED_START_S.

The decks were cut instead (commit 13ec098):
- The ring's lag runs on the ring deck with pair 0's whole phase buffer (the note on the ring deck), for about a third of the oscillator deck's CPU.
- The band search runs in three decks of codes, (0, 1, 3, 7), (2, 6) and (4, 5), in none of which a step turns a band bit off, so none waits PLATE_SETTLE_S: 140 ns of ring in place of 190 ns. The osc bench's curves and the model's points at vmid run the same way, so every band is read after the start-up drift, and the model's other sweeps run in the same groups from the start.
- The pump's compliance runs in 50 mV steps and then in 5 mV steps 60 mV either side of each end, because every point of the DC sweep takes about 1500 Newton iterations: 75 s of CPU at fast against 183 s, with the window's ends within 0.1 mV.
- The loop bench's side jobs and every deck of the model bench run at the bench's own priority.

The first CI run of commit 13ec098 ran the machine out of memory. The osc bench now ran eleven decks at once at each corner, and with the model's lock points 96 decks ran at once and the kernel killed one, so the run was stopped. At most 20 decks now run at once on the machine over every bench (`eggtap.ngspice.deck_slot`, commit a3ee7e4).

In the CI run of commit a3ee7e4 (fresh clone, empty HOME) the whole run still took 66 minutes (3949 s): the spec group 2960 s and the planted faults 936 s. The benches' CPU fell from about 23,400 s to 21,471 s in the spec group (ngspice's CPU of every deck, `cpu.tsv` in each run folder), the model bench at typical from 1141 s to 849 s and at fast from 1935 s to 1190 s, and the model runs ended after 449 to 485 s instead of 694 to 996 s. But the loop bench's side jobs, run at the bench's own priority in that commit, took the cores from the duty bench's last samples, which took 1129 to 1143 s, and from the transistor edges, so the loop bench at fast took 1227 s, past 20 minutes. The duty bench's corner runs, which signoff starts last, started 2348 s and 2374 s into the spec group. The faults ran two model runs at once and then the third, each about 420 s, of which the logic's cases in Icarus took about 146 s.

The spec group is bound by CPU: 21,471 s on eight cores is 2684 s at best, and a deck takes 1.5 to 2 times its CPU alone when eight run at once. The run needs about a quarter less CPU, or faults that do not rerun the model bench twice over, to keep inside 60 minutes with a margin. Branch `ci-tail-priority` puts the loop's side jobs back at the lower priority, the duty bench's corner runs at the bench's own and the logic's cases in eight Icarus runs; it has not been through CI. The largest consumers in that run were the duty detector's run (3554 s over 13 runs), the band searches (2268 s over 87 decks), the pump's charge runs (1973 s), the ten transistor edges (1932 s over three runs) and the duty bench's trim curves (1840 s over 13 runs).
