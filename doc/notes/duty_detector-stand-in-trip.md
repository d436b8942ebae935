# duty_detector: the stand-in buffer's trip against the real phases

`make duty-decisions` on commit 0c4c1e4 (typical) ran the detector on the oscillator deck at each pair's final code and one code each side. Three of 24 decisions disagreed with the search's model. Pairs 0 and 1 decided 1 at balance code 0, where the pair's difference on transistors was +0.021% and +0.005% and the model, with the duty bench's trip of +0.32%, decides 0. Pair 0 decided 0 at common code -1, where the model's input lay 0.002% above its trip. With the rounding steps added (`python3 scripts/duty_decisions.py --half`, commit 45f0071), all eight rounding decisions disagreed too. In mode 1 the selected phase ran 0.10% to 0.14% below the model's common curve, which the detector's load on the selected pair alone may explain but which was not run on its own. Taken alike for the four pairs, the mode 0 trip on the real phases lies between -0.04% and +0.01%, so the balance search ends one code high on every pair and leaves each pair 0.35% to 0.39% apart, where code 0 would leave it within 0.05%.

The duty bench takes its trip from a stand-in phase buffer with pair 0 selected, and brackets the latch's decisions on the preamp input at the clock edge. There the 800 MHz ripple of the two averagers adds up, while the latch sees the preamp output behind the third pole. In that run's detector deck the preamp input at each edge lay 1.2 mV to 5.1 mV below its mean over the ring period before the edge, which raises the trip by about 0.2%. The remaining 0.1% has not been traced.

Not fixed yet. The bracket can be read on the preamp input averaged over the ring period before each edge, and the rest looked for between the stand-in buffer and the real phases, with `make duty-decisions` showing no disagreement as the test.
