# Ring lag behind vctl left out of the model

At the slow corner the model differed from the ten transistor edges of the `loop` bench by 23.6% of the 1 ns start, against 9.4% from the settling run (`loop`, slow). The ring takes its tail current from the replica bias, and the model's ring followed vctl at once, so the replica bias loop was suspected.

A 10 mV fall of vctl on the oscillator deck at the N = 16 lock point shows that the ring does lag, but only by a few nanoseconds. More than half of the step reaches the frequency within the period that holds it, and the rest follows vbn with one time constant. A single pole leaves two to four times the residual of a pole with a share that comes at once. The deck is run a second time without the step and that run's phase is subtracted, because the ring's frequency still drifts by 2 to 4 MHz for about 20 ns after the kick. The table gives the runs at the lock points of the `loop` runs, on their cells (`build/model4/lag3_*`, 30 ns each).

| corner | lag (ns) | share at once | RMS of the fit | single pole (ns) | RMS of the single pole |
|---|---|---|---|---|---|
| slow, band 0 at 0.7440 V | 8.28 | 0.58 | 1.5% | 1.86 | 6.0% |
| typical, band 3 at 0.7300 V | 5.47 | 0.61 | 2.1% | 1.45 | 5.3% |
| fast, band 6 at 0.8302 V | 4.04 | 0.57 | 2.8% | 1.40 | 5.1% |

The model now carries the lag (`lag_s` and `direct_share` in `LoopParameters`), and both the `model` bench and the `loop` bench measure it at their own lock point. On the `model` bench it takes 1.8 to 2.0 degrees of phase margin at slow, 1.1 to 1.3 at typical and 0.9 to 1.3 at fast, and the lowest margin is 55.03 degrees (fast, N = 15 and 16).

With the lag the `loop` bench at slow measured 8.16 ns with 0.58 at once and still missed, at 22.8% from the transistor edges and 9.3% from the settling run (`build/model4/loop_slow`). Most of the remaining difference comes from the starting frequency. At the starting vctl (0.7440 V) the ring reads 799.8 MHz 5 to 9 ns after the kick, where the lock point's tuning points are read, and settles at 798.3 MHz once vbn has settled (`build/model4/lag2_slow`, the lag deck for 66 ns without its step). The quadratic fit gives 800.0 MHz there. A model ring 1.5 MHz slower than the fit agrees with the transistor edges within 9.7%, and within 6.2% at 2 MHz, both with the lag (`build/model4/experiment.py` on the values of the 23.6% run). That part is a fault of the lock point's tuning points, not of the model.
