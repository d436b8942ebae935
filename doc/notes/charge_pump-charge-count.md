# Pump charge counted at vctl alone

The pump bench, and the model and loop benches through it, counted the charge of a reference cycle as the change of vctl times C1 + C2. The pulse lands on C2 at vctl and reaches C1 only through R, so vctl alone carries a difference from the zero node that builds up over several cycles. On the tables of the CI run of commit d204aa6 the count of each cycle fell by about 0.55 a cycle at slow (+10 ps: -1.30, -0.71, -0.39, -0.24, -0.16, -0.13, -0.13 fC into vctl) and rang by about 10% at typical and fast, so the mean over cycles 4 to 7 that the benches used stood 21% high at slow. The zero of the static phase error moved by at most 0.2 ps, because the early and late runs share the error, but the pump current and the model's charge table carried it.

The charge is now counted on both capacitors, C2 times the change of vctl plus C1 times the change of the zero node. In a rerun of the slow deck at +10 ps it held -0.126 to -0.138 fC from the first cycle, and at typical and fast, with the feedback 10 ps early and 1 ns late, each cycle lay within 3% of the last. The runs now settle for two cycles and measure two, where they took three and four.
