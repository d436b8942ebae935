# duty_detector: start-up step in the decision runs

The first decision run of `benches/duty.py` (pair 0, balance code 0, typical) decided 1 where the search's model decides 0. The ring was kicked at 0 with det_en high and every averager node at vdd/2, as the duty bench's detector run starts them. The averaged difference of the preamp inputs rose to +46 mV within 5 ns and was still +5 mV at the deciding edge, 40 ns later, while the pair's duty differed by only +0.02%. In 80 ns runs with the same kick moved on by 108 and -72 degrees of the ring's period, the difference 5 to 10 ns after the start was -60 and +60 mV, and it decayed through the averager's own step response in each.

The cause is the averager's start in the middle of the phases' cycle. A square wave that begins to feed an RC filter part way through a half period adds a step of up to a quarter period's charge of its own, and phase k+4 adds the same with the opposite sign, so the difference gets twice that. Only a start near the middle of a half period adds nothing. The kick itself cannot be timed finely enough, because the first cycles after it are not yet the ring's steady waveform.

The decision runs now hold det_en low while the ring starts, with the averager at vdd/2, and raise it 4.062 ns after the kick plus k eighths of a period for pair k. Four 16 ns runs of pair 0 at typical with det_en rising 60 and 30 ps each side of 4.112 ns, the middle of phase 0's high half, gave +0.8, -2.2, -9.1 and -12.7 mV 3 to 5.5 ns after the rise, about -0.11 mV a picosecond, and 4.062 ns lies at the zero. The instant is set at typical only, so `make duty-decisions` runs at typical alone.
