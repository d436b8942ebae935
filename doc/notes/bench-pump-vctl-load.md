# Pump deck without the ring's load on vctl

The PFD and pump deck (`LoopCore` in `eggtap/deck.py`) joined the bias cell, PFD, pump and loop filter as in the top level, but left out the ring and the replica bias. In the chip those two put the gates of the ring's vctl-gated loads (eight lvt pfets of 6.72/0.35 um) and of the replica's half cell and amplifier input on vctl. The deck therefore carried the 20 fF wire estimate on vctl but not the 137 fF of those gates, and every row that rests on the deck (the reference spur, the static phase error and its mismatch row, the model's charge table and C2) left out about 4.5% of C2.

## Fix

The deck now carries a stand-in for those gates, read from the corner's own netlist as the sampler load is. `loads.vctl_load` keeps every device of `ring` and `replica_bias` whose gate is vctl, line for line. A drain or source on a rail stays there, and every other net moves to a port that the deck holds at a DC level. The levels come from an operating point of the two cells themselves at the run's vctl (`pump.vctl_levels`). There the replica bias sits where it holds in lock, with rep at vctl, and the ring rests at its balanced point, where each load carries half its tail current. Every ring node then sits near the middle of its swing from vdd down to vctl, which is the mean level of the oscillation. At typical and vmid (0.750 V) the ring nodes sit at 1.252 V, rep at 0.745 V, vbn at 0.725 V and the amplifier's tail at 1.414 V.

The stand-in is placed after every block of the deck, so that a mismatch sample draws the blocks' devices as before. It is reached through a zero-volt probe, and the charge count adds the charge through that probe to C2 times the change of vctl and C1 times the change of the zero node. The count is therefore the pump's own charge, whatever sits on vctl. The model's C2 is the filter's C2 plus the stand-in's capacitance, measured by an AC run at 1 MHz with its nets at their levels, so the load enters the model once. A test in `tests/test_model_bench.py` builds the tables of a made-up filter with a 0.3 pF load and checks that the count and the model's filter give back the pulse, and that counting the load twice or not at all misses.

The held levels were checked against the running ring with `benches/dev/vctl_load_ring.py`, which takes a pump run's header and cells. It steps vctl by 10 mV from a bench source on the ring deck (bias, replica bias, ring and the phase buffers' input stages) in band 3 at 0.7299 V, the typical 800 MHz point, and takes the charge that the source delivers less that of the same deck left unstepped, less the 20 fF wire estimate. From 20 to 30 ns after the step, once the replica bias has followed, the ring's gates take 135.49 fF, and the stand-in gives 137.11 fF there, 1.2% more. From 1 to 3 ns after the step the ring takes 147.81 fF, 7% more than the stand-in, while the replica bias is still moving. The ring's oscillation leaves a spread of 0.72 fC and 0.43 fC on the 1.56 fC and 1.68 fC that these figures average. Ring nodes 0 and 4 swing from 0.81 to 1.73 V with a mean of 1.266 V, against the held 1.244 V. Only typical was run.

On the typical run's tables the probe's charge matches the AC capacitance times the change of vctl within 0.2% (0.0562 fC against 0.0561 fC over the measured cycle of the 1 ns lead run), and the load takes 0.50 fC of the first 1 ns pulse, 3.68 mV times 137 fF.

## Results

Runs of `signoff sim signoff/eggtap.toml pump --samples 0` on commit 11f550a (after), against the CI run of commit 2be817e (before), whose pump bench, decks and cells equal those of the commit before the change:

| figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| gates on vctl at vmid, at the 800 MHz point (fF) | none | 136.82, 137.11 | none | 135.98, 135.39 | none | 138.02, 137.87 |
| static phase error across the window (ps) | -1.27 to +1.12 | -1.27 to +1.12 | -1.18 to +3.90 | -1.18 to +3.91 | -1.56 to +0.24 | -1.56 to +0.24 |
| ripple fundamental at the 800 MHz point (uV) | 0.38 | 0.36 | 0.02 | 0.04 | 1.26 | 1.27 |
| reference spur at 800 MHz (dBc) | -106.12 | -106.63 | -130.59 | -125.01 | -95.07 | -95.00 |
| pump gain at the 800 MHz point (uA) | 18.932 | 18.932 | 15.424 | 15.427 | 23.886 | 23.902 |
| I_cp R (V) | 0.1041 | 0.1041 | 0.1014 | 0.1015 | 0.1099 | 0.1100 |
| vctl step with the reference 1 ns ahead (mV) | -3.818 | -3.679 | -2.900 | -2.802 | -4.992 | -4.796 |

The pump gain does not move, because the count now takes the load's charge. The 1 ns step falls by 3.4% to 3.9%, close to the load's share of C2. The spur stays at least 60 dB inside the specification's -35 dBc at every corner. At slow the ripple fundamental is a few tens of nanovolts, and its move from 0.02 to 0.04 uV has not been traced.

Over ten mismatch samples at typical (`--samples 10`, same commit) the static phase error runs from -15.10 to +19.54 ps, as in the CI run before the change, and no sample's figure moved by more than 0.05 ps. The gates on vctl measure 135.83 to 137.83 fF over the samples.

The model bench on the same commit takes C2 as the filter's C2 plus the gates at vmid. Against the CI run of commit 2be817e it gives the following over N = 10 to 16. At typical and fast every N locks in the same band and at the same vctl as in that run, and the slow run's folder was not kept to compare.

| figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| model's C2 (pF) | 3.0008 | 3.1377 | 3.3692 | 3.5052 | 2.6523 | 2.7903 |
| I_cp (uA) | 16.121 | 16.124 | 13.119 | 13.116 | 19.390 | 19.403 |
| bandwidth (MHz) | 2.267 to 2.516 | 2.273 to 2.523 | 2.104 to 2.409 | 2.108 to 2.413 | 2.224 to 3.416 | 2.230 to 3.428 |
| phase margin (deg) | 57.99 to 58.14 | 57.65 to 57.77 | 59.10 to 59.43 | 58.71 to 59.08 | 54.48 to 56.14 | 54.18 to 55.74 |
| relock after one band step (cycles) | 60, 89 | 60, 89 | 109 | 109 | 69, 73 | 69, 73 |

The larger C2 lowers the filter's pole, so the phase margin falls by 0.3 to 0.4 degrees at every corner and stays at least 4.18 degrees above the specification's 50.

The loop bench at typical on the same commit, whose settling run now carries the stand-in, gave lock after 47 reference cycles, a largest error after lock of 34.8 ps (34.9 ps before) and agreements of 3.9%, 0.9% and 11.3%, as before. It was not run at slow or fast.

## Cost

Each charge run and the settling and PFD runs now start with an operating point of the ring and the replica bias, about 1.3 s of CPU. The stand-in's ten devices cost more. The loop bench's small-step deck of this run took 136 s of CPU with the stand-in and 121 s with its lines removed, both run at once on the same machine, so the LoopCore decks take about 12% more CPU. Whole bench runs on the shared machine gave the pump bench 298 to 348 s of CPU at the three corners and the loop bench 1456 s at typical, against 303 to 366 s and 1204 s in the CI run of commit 2be817e. The machine's load differed between those runs, so they do not give the cost alone.
