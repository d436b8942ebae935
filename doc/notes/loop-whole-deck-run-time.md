# Whole transistor deck too slow for CI

A 10 ns window of the whole chip with its 32 sampler flip-flops took 2.3 s of CPU a nanosecond with KLU and 3.5 s with the default solver (band-sweep deck, typical, on a loaded machine), and the flip-flops alone doubled it. The 130-cycle lock run would take close to two hours a corner. CI therefore uses the two-run form of the lock run: the settling run with a ring and divider fitted to the corner's tuning curve around the transistor bias, PFD, pump and filter, and ten reference cycles of the whole transistor deck. The 130-cycle transistor run is `make lock-full` (bench `loop_full`), run outside CI, and every deck uses KLU.
