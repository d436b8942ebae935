# Phase-frequency detector

The PFD compares the reference (ref) with the divider output (div) and drives the charge pump's switches. It contains two flip-flops that are exact mirror images, one clocked by ref and one by div, with D tied high. A reset gate clears both once both are set, which leaves a short pulse on up and dn in lock. UP comes from the ref path, so a reference edge ahead of the feedback edge widens up and pulls vctl down through the pump's NMOS sink.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | input | Reference clock from the reference buffer, full swing |
| div | input | Divider output, full swing |
| en | input | High enables, low holds both flip-flops in reset (CMOS level) |
| up, upb | output | Drive of the pump's NMOS sink and its complement |
| dn, dnb | output | Drive of the pump's PMOS source and its complement |
| vdd, vss | supply | 1.8 V and ground |

The subcircuit is `pfd` in `spice/pfd.spice`, with the ports in the order `ref div en up upb dn dnb vdd vss`. It uses only kit transistors.

## Operation

Each flip-flop has a precharge node x and an evaluate node y. While the clock is low and reset is low, x charges high. On the rising clock edge the nfet stack pulls y low, and the state inverter raises the state node q. Reset discharges x, and the pfet gated by x pulls y high again. A reset that ends while the clock is still high leaves x low, so the flip-flop waits for the next rising edge. Both x and y carry weak keepers, because they can float for half a reference period and would leak at 125 C.

The reset gate is one OAI of both y nodes and en. It raises reset when both y nodes are low or en is low, and its series pfets set the reset pulse width. The series pfets are split into two halves with swapped order, so both paths see the same load.

Each state node feeds two output chains. The true output (up, dn) passes two inverters, and the complement (upb, dnb) passes an always-on transmission gate and one inverter, which has nearly the same delay. A weak cross-coupled inverter pair between each output and its complement pulls the two crossings together near mid-supply. Every output drives one small inverter inside the pump, which drives that pump switch's gate (nfet W=1, L=0.42 on dn and dnb, pfet W=0.42, L=2 on up and upb). The figures below were taken with the earlier load of one switch pair (nfet W=1 plus pfet W=2 gates, about 5 fF) and were not run again with the inverter load.

Hold en low while the preset holds vctl (RESET, BIAS and BAND states). When en rises, the first rising edge on either input sets its flip-flop.

## Results

The figures below come from `benches/blocks/pfd_tb.sp` at tt, 1.8 V and 27 C. The inputs are 50 MHz clocks through kit `inv_2` cells with 5 fF of wire each, and every output carries the switch gate load. Widths are taken at 0.9 V.

| Figure | Value |
|---|---|
| Input rise time, 10 to 90% | 76 ps |
| Reset pulse at zero offset (up and dn both high) | 156 ps |
| up and dn width at zero offset | 156 ps, 156 ps |
| up and dn width at div +1 ns | 1158 ps, 150 ps |
| up and dn width at div -1 ns | 150 ps, 1158 ps |
| up minus dn width at div +20 ps and -20 ps | +24.4 ps, -24.2 ps |
| up minus dn width at div +1 ns and -1 ns | +1008.8 ps, -1008.7 ps |
| up to dn skew, rising and falling edges | 0 ps, 0 ps |
| upb crossing minus up crossing, rising and falling up | -3.5 ps, -0.5 ps |
| ref to up delay | 175 ps |
| Supply power at zero offset and at +1 ns | 28.7 uW, 29.0 uW |
| up and dn with en low (maximum) | 9 uV, 9 uV |

There is no dead zone, because both outputs give a full pulse of about 150 ps even at zero offset. Note that the width difference is about 1.2 times the offset for offsets near 20 ps and within 1% for 1 ns, so the detector gain near lock is about 20% above its large-offset gain. The skew is zero in this bench because the two paths and their loads are identical, and only mismatch will move it.

The same deck with the slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V, -40 C) models gave a reset pulse of 195 ps and 135 ps, a width difference of 24.3 ps and 24.7 ps at +20 ps, and 26 uW and 32 uW.

## Running the testbench

Run the deck from your own run folder with `ngspice -b benches/blocks/pfd_tb.sp`. It takes about 1.5 minutes on one thread. The bench holds en low for the first nanosecond and places every first clock edge after that, because a PFD with equal input frequencies keeps whichever phase it starts in. Six copies of the cell run together, one per div offset and one with en held low.
