# The ring deck for tuning curves

Every tuning curve, band search and ring-lag run was made on the oscillator deck: bias, replica bias, ring, the four phase buffers and every phase's loads. A band sweep of the eight bands at vmid at typical (70 ns, 25 ps step, cells of commit b035734) took 176 s of CPU on that deck, 110 s with the phase loads taken off, 23 s with each phase buffer cut to its input stage and 16 s with no phase buffer at all. The phase buffers (163 devices each, most of them the static trim legs) and the loads took about nine tenths of the CPU of every run that needed only the ring's frequency, and such runs were the osc bench, the model's sweep and lag, and the lock point of every pump, phases, duty and loop run. In the CI run of commit e95ff0a the osc bench took 2122 s of CPU over its three corners, and at fast the model's sweep and lag took 1179 s of its 1483 s.

Fix: the ring deck (`eggtap.deck.Ring`) holds the bias cell, the replica bias, the ring and each phase buffer's input stage, which `eggtap.loads.input_stage` reads from the phase buffer's netlist: the devices gated by in_p and in_n, and those whose terminals all lie on the nets they drive or on the rails. The frequency is read from the zero crossings of ring node 0 less ring node 4. Every tuning curve and band search runs on it. The osc bench runs bands 0 and 7 at vmid on both decks at every corner and prints the largest difference as `ring_deck_difference_pct`, held to 0.2% by the project's row `ring_deck`.

The first comparison ran at the sweeps' 25 ps step. At typical it gave 0.043% and 0.016% (`signoff sim` of the osc bench), but in the CI run of commit 27817bb it gave 0.258% at fast (band 0 at vmid, 1404.8 against 1408.5 MHz), which failed the row; slow gave 0.004%. That is the step control's difference, below: the comparison now runs both decks at a 5 ps step, so that it measures the load.

The ring's lag is read at phase 0, which the divider sees after the phase buffer. Read at the ring's nodes on the ring deck, the lag at the loop's lock point at fast came out 4.40 ns against 3.87 ns on the oscillator deck (the CI run of commit 27817bb against that of commit e95ff0a), and in the CI run of commit 27817bb the model's agreement with the settling run from 50 ps moved from 15.0% to 18.3% at typical, against its 20%. So the lag runs on the ring deck with pair 0's whole phase buffer and the loads of phases 0 and 4 (`deck.PhaseZero`), the other pairs keeping their input stages. At fast, on the cells of commit bc72cf7 (`signoff sim` runs outside CI), it gave 5.44 ns with 0.43 of the step at once at N = 10's lock point (band 7 at 1.0184 V) against 5.57 ns and 0.44 on the oscillator deck, and 4.54 ns with 0.55 at N = 16's in band 6 (0.8232 V) against 4.26 ns and 0.57, for 79 and 83 s of CPU a pair of runs against 222 and 258 s (each run beside other bench runs on the shared machine). Its frequency there read 0.015% to 0.03% above the oscillator deck's.

Two things came out on the way.

- Time step. At band 0 and vmid - 0.3 V at typical, about 1.6 GHz, the ring deck read 0.31% below the oscillator deck (1613.4 against 1618.4 MHz, 30 to 40 ns after the start) and the ring with no phase buffer 0.32% below. With a 5 ps step all three read 1628.3 MHz within 0.01%. The difference is the 25 ps step's, whose error depends on how many nodes set the steps, and not the load's; at the top of the band plan every tuning curve with that step reads 0.6 to 0.9% low. The loop's settled lock point, from which its transistor run starts at 800 MHz, is therefore moved to the oscillator deck by one settled run of that deck, whose phase buffers set the steps as in the chip. The other lock points need only a start near 800 MHz.
- Mismatch order. The first ring deck had no bias cell. Sample 1 of the phases bench then locked its spacing run at 793.2 MHz, against 798.3 MHz with the lock point on the oscillator deck. A mismatch sample draws each device's deviation in the order that the devices are built, so without the bias cell's devices ahead of it the ring was another sample of the ring. With the bias cell first, as in the oscillator deck, the ring deck gave 792.8 MHz where the oscillator deck gave 793.0 MHz at the same band and vctl, and samples 1 and 2 of the phases bench ran at 798.85 and 800.31 MHz with spacing errors within 0.07 ps of the earlier run. A test holds the order of the blocks up to the ring.

The bias cell's outputs go to diode stand-ins after the ring, so that they draw nothing ahead of it.
