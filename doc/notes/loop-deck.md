# The loop deck for the ten transistor edges

The loop bench's ten transistor edges ran on the whole chip with the lanes' sampler clock-input devices, 190 ns at fast. In the CI run of commit e95ff0a that run and its pre-run took 1053 s of CPU at fast, and the loop bench 29 minutes of wall time (the others 21 and 24), against 20. The run is one deck on one core, so sharing the machine stretches it directly, and it waited first for the settled tuning points and then for its 12 ns pre-run.

A pre-run deck of that run at fast (12 ns, cells of this change) took 130.6 s of CPU: about 69 s for the operating point, which ngspice reached only through gmin stepping (2844 iterations), and 61.5 s for the transient.

Fixes:

- The loop deck. The ten-edge run and its pre-run hold the chip with the duty detector cut to its devices on the phase pins, held off as every loop run holds the detector, with a stand-in diode for its bias input, and with the four lanes' clock-input devices lumped into one instance of m = 4 on each phase. The detector is never enabled in a loop run, and the phase buffers isolate the ring from the lanes' loads, so the rows of the loop bench do not rest on either. On the 12 ns deck the transient took 39.7 s against 59.6 s, phase 0's edge at 11.2 ns moved by -1.7 ps and the divider's edge by +0.7 ps (one m = 4 instance instead of four moves the phase buffer's delay by about 2 ps, a constant inside the loop). `make lock-full` keeps the whole chip, and the power run keeps the full flip-flops.
- The pre-run starts at the ring deck's settled lock point, beside the oscillator deck's tuning points, and not after them. At fast the two lock points lay 0.6 mV apart (0.8308 and 0.8302 V), which moved the reference's first edge by 10 ps; the errors are measured from the run itself. In the CI run of commit 27817bb, at fast, the pre-run ended 5.2 minutes and the oscillator deck's three tuning points 6.2 minutes after the ring deck's point, beside the other loops' decks and the duty runs, and the loop bench took 1221 s of wall time, past its 20 minutes. The oscillator deck now runs once, at the ring deck's lock point, and the ratio of its frequency to the target scales the ring deck's three tuning points (`eggtap.characterise.settled_point`). In the loop bench at fast on the change of commit 0315a29 (`signoff sim`, beside the osc bench at fast and the model bench at typical) the oscillator deck ran 0.067% below the ring deck there, the transistor run started at 0.8304 V, 2.5 minutes after the bench, and the bench took 812 s of wall time; the model agreed with the transistor edges within 2.4%, and the transistor errors ran from 992.0 to -4.4 ps. Started at 0.8302 V from the three points, they had ended at -32.1 ps: 0.2 mV of vctl, about 0.03% in frequency, moves the tenth edge by about 28 ps.
- The main run takes the pre-run's initial solution as guesses for its operating point (`.nodeset`). On the 12 ns deck the operating point then took about 34 s instead of 69 s and ended on the same solution: every edge and vctl at 11.9 ns agreed to the last printed digit.
- Beside the transistor run the bench runs four jobs and not nine decks: the power run (typical only), the settling run, and the 50 ps settling run followed by the model's values, whose decks run one after another.

The loop bench at fast (`signoff sim`, two runs of this change that overlapped on the shared machine, the first still with its side decks all at once): on the whole chip the ten-edge run and its pre-run took 1070 s of CPU, the bench 1092 s of wall time, and the model agreed with the transistor edges within 4.4%; on the loop deck, with the side runs four at a time, they took 848 s, the bench 906 s, and the model agreed within 5.0%. The transistor errors ran from 992.2 to -25.3 ps on the whole chip and from 988.7 to -32.1 ps on the loop deck, with 16 phase-0 edges in every divider period on both.

Tried and left, each on the 12 ns deck at fast:

- `.options bypass=1` cut the CPU by 38% but moved vctl by 9 mV at 11.9 ns and the edges by hundreds of picoseconds, after its gmin stepping failed.
- `method=gear` took more CPU (65.5 s of transient) and moved the edges by +15 ps.
- `trtol=14` cut the transient to 37.0 s and moved phase 0's edge at 11.2 ns by -2.3 ps. It loosens the simulator's own control of the step error, so it was left.

## Where the time goes at fast

`signoff sim signoff/eggtap.toml loop --corner fast --samples 0` on commit d4a2132 took 1571 s of wall time and 2464 s of CPU, while other work held the load average at 9 to 14 on the eight cores and up to three of the decks below ran beside it. The ring deck's lock point was found 41 s after the start. The oscillator deck's point took 72 s and the pre-run 227 s after that, side by side, so the ten-edge run started 276 s after the start and took the remaining 21 minutes. The pre-run and the ten-edge run took 1092 s of CPU together. The settling run (494 s of CPU), the run from 50 ps (239 s) and the model's values (400 s) ran beside the ten-edge run and ended well before it. The figures were those of the README at fast: lock after 39 cycles, the model within 2.4% and 14.2%.

The same command on commit ca52971, whose loop bench differs only in its lock, edge-count and agreement checks, ran with the load average at 2.5 to 7. It took 848 s of wall time and 1814 s of CPU and printed the same figures. The ring deck's lock point took 13 s, the oscillator deck's point 114 s and the pre-run 106 s beside it, and the ten-edge run started after 127 s and took 720 s. The pre-run and the ten-edge run took 819 s of CPU together.

The operating points take most of the pre-run and part of the ten-edge run. The decks of that run, cut to 0.1 ns of transient and run with `ngspice -b` beside it, gave:

| deck and operating point | CPU (s) | what ngspice did |
|---|---|---|
| pre-run as the bench runs it | 97 | dynamic gmin stepping failed, true gmin stepping converged |
| pre-run, `noopiter` | 99 | the same |
| pre-run, `gminsteps=0` | 51 | source stepping converged, one node 0.1 mV from the first |
| pre-run, `gminsteps=10` | 58 | spice3 gmin stepping failed, source stepping converged |
| ten-edge deck with the pre-run's solution as guesses on all 599 nodes | 38 to 60 | 71 iterations, no stepping |
| ten-edge deck, guesses on the 174 nodes between the rails only | 93 | dynamic gmin stepping, 2797 iterations in all |
| ten-edge deck, guesses without the 130 nodes of the bench's sources | 51, against 59 for all nodes beside it | the same solution, the same 71 iterations |

Every deck spends about 13 s expanding the netlist before it starts. An iteration of the operating point with guesses costs about 0.6 s against 0.03 s for an iteration of the transient, and a profile put 74% of that deck's CPU in one loop of ngspice, so the guesses cost more the more nodes they hold.

The pre-run decks at typical and slow (band 3 at 0.730 V and band 0 at 0.744 V, built with the bench's deck builder on the kit's corner files) converged with ngspice's own stepping in 34 s and 23 s, and with `gminsteps=0` in 56 s and 33 s (at typical source stepping failed and ngspice fell back on its transient operating point). Source stepping would therefore help at fast only, and it was left, as was the narrower set of guesses, which saves about 8 s of CPU once. The transient of the ten-edge deck spends its time in the device models (a profile of its first 5 ns showed no other large item), at about 4.4 s of CPU a nanosecond at fast for 191 ns, and its step is set by the edges (14.5 ps on average over the first 5 ns against the largest step of 25 ps). No cut that keeps every deck and every figure as it is was found, so the ten-edge run on one core still sets the bench.

In the CI run of commit 7ac10d6 the loop bench at fast took 1237 s of wall time, past the 20 minutes set for a bench run, against 848 s outside CI on the same code. The three loop runs started 23 minutes into the spec group beside the three duty corners and the logic bench, and the load stayed near 16 on eight cores. The pre-run ended 5 minutes after the bench started and the ten-edge run 15 minutes after that, 884 s of CPU over about 20 minutes, while the small-step run and the model's decks beside it took about 680 s of CPU. The bench needs either a cheaper deck for the ten-edge run at fast or fewer runs beside it in CI, and neither is built yet.

Fix: every deck of every bench runs at a niceness 10 above its bench, and the loop bench's chain to the ten-edge run (the ring deck's lock point, the oscillator deck's point beside the pre-run, and the ten-edge run) runs in `eggtap.ngspice.foreground()` at the bench's own priority. The settling run, the run from 50 ps, the model's decks and the power run beside it take what the chain leaves. Unlike the machine-wide slots (the note on bench decks outnumbering the cores), nothing waits: every deck keeps running, and the kernel's scheduler weights the chain about ten to one against a deck at niceness 10. In the CI run of commit 2be817e the three ten-edge runs held about 90% of a core each while the load average read 15 to 18. The loop bench at fast reached its ten-edge run 103 s after it started and took 713 s of wall time and 1321 s of CPU (623 s for the pre-run and the ten-edge run), typical 683 s and slow 651 s, with the same figures as before. The spec group took 1820 s against 2597 s in the CI run of commit 7ac10d6, and no other bench run took more than 652 s. In that run the ten-edge run ended after 649 s, and the small-step run and the model's values beside it ended last, after 713 s, so the chain beside the ten-edge run set the bench.

From commit 09f6723 the band search reads every band after the start-up drift in two decks of 52 and 64 ns, beside the lock band's three tuning points, and a 40 ns run of the loop deck for the start frequency goes beside the ten-edge run, after the power run at typical. `signoff sim signoff/eggtap.toml loop --corner fast --samples 0` on that commit, while other work held the load average at 17 to 30 on the eight cores, gave:

| deck or chain | start (s) | end (s) |
|---|---|---|
| band search, codes 0 to 3 and 4 to 7, and the three tuning points | 2 | 57 |
| oscillator deck's point beside the pre-run | 57 | 217 |
| ten-edge run | 217 | 873 |
| start frequency | 217 | 934 |
| settling run | 217 | 1035 |
| small-step run, then the model's values | 217 | 1167 |

The bench took 1167 s of wall time and 1777 s of CPU, of which the pre-run and the ten-edge run took 758 s. The band search's decks took 49 and 55 s against 34 to 40 s for the tuning points beside them, so the new search adds about 15 s to the chain at that load. Under that load the decks at the lower priority ended up to 5 minutes after the ten-edge run, and they set the bench's time. In a CI run, where eight bench runs share the cores, the margin to 20 minutes rests on them. It has not been measured in CI yet.
