# phase_buffer: common step at the sign change

With the decoder removed, common code -1 turns on the 16-unit pfet leg together with 15 nfet units on each mid node. With single pfet units from a one-unit diode, code -1 gave 50.81% at both outputs against 49.73% at code 0, so the common trim stepped the wrong way at the sign change (short version of the block bench, tt, 1.8 V, 27 C, cell with the leg reference diode at L 0.9 and seven nfet units into the vcp diode). The pfet legs ran near 60 uA each from a single W 0.84 diode, deep into triode on the mid node, so sixteen of them moved the duty less than fifteen nfet units.

Each unit of the common sign leg is now two pfets, fed from a diode of two units. Code -1 then gives 49.31% against 49.82% at code 0 in the same bench, and the trim is monotonic over codes -16, -1, 0, +1 and +15.
