# Loop filter

The loop filter is a series R and C1 from vctl to vss with a ripple capacitor C2 across it. R sets the stabilizing zero near 0.45 MHz, and C2 places the ripple pole near 10 MHz. A transmission gate connects vctl to the buffered vmid while preset is high, which holds the ring at the middle of its control window during the band search.

## Ports

| Port | Direction | Description |
|---|---|---|
| vctl | inout | Control voltage, charge pump output and ring input |
| vmid | input | Preset level from the bias buffer |
| preset | input | High connects vctl to vmid (CMOS level) |
| vdd, vss | supply | 1.8 V and ground |

The subcircuit is `loop_filter` in `spice/loop_filter.spice`, with the ports in the order `vctl vmid preset vdd vss`.

## Components

| Element | Device | Value at tt |
|---|---|---|
| R | `sky130_fd_pr__res_high_po_1p41`, l = 22.675 um | 5.50 kOhm |
| C1 | 20 units of `cap_mim_m3_1` plus 20 of `cap_mim_m3_2`, each 28.13 um square | 64.0 pF |
| C2 | one `cap_mim_m3_1` and one `cap_mim_m3_2`, 27.24 um square | 3.0 pF |
| Preset switch | nfet and pfet, W = 8 um, L = 0.3 um, with its own inverter | 578 Ohm |

Both MIM layers are stacked over the same area and wired in parallel. The met4 plate in the middle carries the filter node, and the met3 and met5 plates go to vss, so C1 takes half the area of a single layer and the node is shielded. Every MIM unit stays within the 30 um limit of the kit's layout generator, and C1 is drawn as a 4 by 5 array.

The resistor arithmetic is in the netlist. The model adds 0.247 um to the drawn length and 221 Ohm of head resistance at 1.41 um width, and the body is 325 Ohm per square at 30 C.

## Preset

While preset is high, vctl follows vmid through the switch, R and the buffer output. C2 charges at once and C1 follows with a time constant near 0.4 us. When preset falls, the switch injects a few femtocoulombs, most of it from the nfet channel, and the loop corrects the resulting step of a fraction of a millivolt. The long gate keeps the leakage of the open switch in the picoampere range.

## Results

The figures below come from `benches/blocks/loop_filter_tb.sp` at tt, 1.8 V and 27 C. vmid is 0.75 V behind 200 Ohm, and preset is driven by a kit `inv_2`. R, C1 and C2 are fitted from the impedance at vctl: C1 + C2 at 1 kHz, C2 at 100 MHz, and R and C1 from the remaining branch at 1 MHz.

| Figure | Value |
|---|---|
| R | 5.500 kOhm |
| C1 | 63.99 pF |
| C2 | 3.01 pF |
| Zero frequency | 0.452 MHz |
| Ripple pole frequency | 10.05 MHz |
| Switch resistance at vctl = vmid = 0.75 V | 578 Ohm |
| Open-switch leakage at vctl = 0.45 V and 1.05 V | 0.9 pA, -0.3 pA |
| Preset settling from 0 V to within 10 mV and 1 mV of vmid | 0.89 us, 1.82 us |
| vctl step 2 ns after preset opens | -1.74 mV |
| vctl step 400 ns after preset opens | -0.20 mV |
| Charge injected on vctl when preset opens | -5.6 fC |

The same deck with the slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V, -40 C) models gave a switch resistance of 1.09 kOhm and 317 Ohm, leakage below 25 pA, settling to 1 mV in 2.23 us and 1.58 us, and -4.5 fC and -6.9 fC of injected charge.

## Running the testbench

Run the deck from your own run folder with `ngspice -b benches/blocks/loop_filter_tb.sp`. It takes about 13 seconds. The step after the switch opens includes the last of the C1 settling, so the injected charge is counted on both capacitors.
