# duty_detector: settling of a search step behind a phase buffer

In `benches/dev/trim_sequence.sp` at typical (tt, 1.8 V, 27 C, pair at 52.2% and 47.8%), the balance search read `cmp` = 1 at code -8, where out_p was 49.63% and out_n 50.19%, and ended at -9. The common search then ended at +2, which left out_p at 50.01% and out_n at 51.20%, outside the 0.5% limit.

A debug copy of the bench that held code -8 from 81 ns showed two delays in series. Enabling eight pfet legs dumped their gate charge into the leg reference vbp, which rose from 0.75 V to 0.97 V and took about 25 ns to return, so the pin difference settled near 105 ns instead of at once. The averager then followed with a time constant of about 14 ns, and at the decision edge (119 ns, 38 ns after the change) its difference was still about +2 mV against a final -9.4 mV.

With four times the current in the leg references (debug copy only), vbp rose by 21 mV and the pins settled about 10 ns earlier, but the averaged difference was still +0.7 mV at 115 ns and the decision stayed wrong. A step of eight codes moves the pair by about 90 mV, and the next decision needs about 5 mV, so the chain needs either a charge-neutral leg switch in the phase buffer together with a faster averager, or one more clock edge per search step. Neither is in the cells yet.

The phase buffer's leg switches were later changed so that every switch passes its reference at full drive (nfets for ibias, vbp and vcp, pfets for vcn), and no two legs oppose each other (see the phase buffer note on opposing legs). The same bench at typical then ends at balance -9 and common +4 with out_p at 50.42% and out_n at 50.69%, so the pair ends 0.26% apart. The settling of a single step was not measured again.
