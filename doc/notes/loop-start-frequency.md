# Lock run started off frequency

The first two-run lock bench found the starting vctl by linear interpolation between three points of the tuning curve, 0.15 V apart. On the curved tuning curve that put the free-running ring at 798.5 MHz instead of 800 MHz (divider period 20.038 ns in the pre-run, `loop`, typical), so the transistor run drifted 38 ps a cycle against the settling run and the two differed by 25.5% over the first ten cycles. The starting vctl and the gain now come from a quadratic fit of the same three points, which is also what the settling run's ring uses.
