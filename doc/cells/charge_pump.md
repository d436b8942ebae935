# Charge pump

The charge pump sinks I_cp from vctl while up is high and sources I_cp into vctl while dn is high. It follows the current matching scheme of J.-S. Lee, M.-S. Keel, S.-I. Lim and S. Kim, "Charge pump with perfect current matching characteristics in phase-locked loops". A replica of the output branch, with its switches held on, is kept at vctl by an amplifier that sets the gate of the PMOS source, so the source current equals the sink current wherever vctl sits in the window. Because the ring's gain is negative, up drives the NMOS sink, and a leading reference pulls vctl down.

Both currents are cascoded and always flow. Each one is steered by a pair of switches, either to vctl or to a dummy node vdum that a unity-gain buffer holds at vctl. The switch node therefore sees the same voltage in both states, and a switching event moves little charge. The switches of a pair overlap while they change over (make before break), so the current never stops and the charge delivered is set by the time between the crossings of the switch gates.

## Ports

| Port | Direction | Description |
|---|---|---|
| up | input | High sinks I_cp from vctl (CMOS level) |
| upb | input | Complement of up |
| dn | input | High sources I_cp into vctl (CMOS level) |
| dnb | input | Complement of dn |
| vctl | inout | Control voltage, loop filter node |
| ibias | input | I_cp from the bias cell, into a diode-connected nfet |
| vdd, vss | supply | 1.8 V and ground |

The subcircuit is `charge_pump` in `spice/charge_pump.spice`, with the ports in the order `up upb dn dnb vctl ibias vdd vss`. Each of up, upb, dn and dnb drives the gates of one inverter inside the pump, of 1 and 0.42 um (nfet, pfet) on dn and dnb and of 0.42 and 2 um on up and upb, all 0.15 um long.

## Circuit

| Block | Devices | Function |
|---|---|---|
| Input mirror | XMN0, XMN0C | Cascoded diode at ibias, 1:1 with the sink |
| Bias legs | XMNBP to XMPPC | 4 uA tail bias (vpb), cascode gates vnc (about 0.86 V) and vpc (about 0.95 V) |
| Sink | XMNS, XMNC, XMNWO, XMNWD | 16/1 um nfet, 8/0.5 um cascode, lvt steering pair |
| Source | XMPS, XMPC, XMPWO, XMPWD | 24/2 um lvt pfet, 8/0.5 um cascode, lvt steering pair of 1/0.35 um |
| Gate drivers | XMGPON to XMGNDP | One skewed inverter for each switch gate |
| Replica | XMPRS to XMNRS, XCREP | Copy of the sink and source with both switches on, 1.8 pF at vrep |
| Replica amplifier | XMPTA to XMPO | lvt pair on vctl and vrep, output mirrored into the diode XMPO that sets vbp |
| Dummy buffer | XMPTB to XMNLD, XCDUM | lvt follower that holds vdum at vctl, 0.5 pF at vdum |

The replica loop has its dominant pole at vrep. XMPO carries about 2 uA and is a little narrower than an eighth of the source, because the source runs at a lower V_SD. The source mirror and its replica are 2 um long, because at 0.5 um their mismatch set most of the spread of the static phase error. The lvt input pairs run in weak inversion so that the tails keep their headroom at the top of the window. Neither loop has an off state, because every bias comes from ibias without feedback.

A pfet switch conducts only while its gate is about 0.5 V below psrc, and an nfet switch only while its gate is about 0.5 V above nsnk. With both gates of a pair crossing near mid-supply, both switches of a pair were off at the crossing somewhere in the window, and the current charged the switch node instead of flowing out. Each switch gate is therefore driven by its own inverter inside the pump. The inverters of the pfet switches have a strong nfet and a weak pfet, so their outputs fall fast and rise slowly and cross near ground. Those of the nfet switches cross near vdd. In each pair, the switch that turns on therefore conducts before the other one lets go. Because a pair's two inverters are alike, the time between the start and end crossings equals the width of the input pulse, and the shift of every edge cancels between the two crossings. The source switches are small, because their channel charge grows with vctl and is split unevenly between vctl and psrc.

The dummy buffer has lvt nfet loads, so that its input device stays saturated with vctl at 0.4 V at the slow corner. An offset of vdum from vctl moves the switch node at every change-over and takes its charge from vctl.

While only one of up and dn is held high, the steered current of the other side flows into vdum, which the 4 uA buffer cannot absorb, so vdum runs to a rail. This does not affect the current into vctl, and vdum comes back once the pulses are balanced again.

## Results

The figures below come from the project's pump bench (`benches/pump.py`), which joins the bias cell, PFD, pump and loop filter as in the top level and drives ref and div through the reference buffer. The static phase error is the offset of div behind ref at which the net charge per cycle is zero, found from two runs at plus and minus 30 ps with a 10 ps step. A positive error means that the reference must lead in lock. The pump gain is the fall of charge per cycle with that offset. The charge into vctl must fall as the feedback edge lags, and the bench stops with an error at any point where it does not, mismatch samples included, because a pump that corrects the wrong way has the same zero (the note on the balance sign).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| vmid (V) | 0.750 | 0.715 | 0.819 |
| Static phase error at vmid - 0.3, -0.15, 0, +0.15, +0.3 V (ps) | 1.10, 0.76, -0.26, -1.14, -1.30 | 3.86, 1.46, 0.37, -0.35, -1.14 | -0.36, 0.20, 0.23, -1.34, -1.57 |
| Pump gain across the window (uA) | 18.76 to 19.24 | 16.27 to 16.85 | 26.74 to 28.61 |
| Pump gain at the 800 MHz point (uA) | 19.28 | | |
| vctl ripple fundamental at the 800 MHz point (uV) | 0.52 | | |
| Reference spur at 800 MHz (dBc) | -102.7 | | |
| vctl step with the reference 1 ns ahead (mV) | -3.82 | | |

The typical column comes from one `signoff sim` run of the pump bench. The slow and fast columns come from the same bench's balance measurement on the same deck at vmid taken from the oscillator bench, without its 800 MHz lock point, spur or 1 ns step.

The table above counted each cycle's charge as the change of vctl times 67 pF, which reads vctl before the charge on C2 has reached C1 through R, so its pump gains stand high, by about a fifth at slow (the note on the pump's charge count). The bench now counts C2 times the change of vctl plus C1 times the change of the zero node, over the cycle after two. At typical (`signoff sim` of the pump bench on commit 5cebf42, which counted over two cycles after two) that count gives a static phase error of 1.12, 0.78, -0.23, -1.12 and -1.27 ps across the window, a pump gain of 18.30 to 18.80 uA (18.81 uA at the 800 MHz point, I_cp R 0.1035 V) and a reference spur of -92.99 dBc; the zero moved by at most 0.2 ps.

The bench then counted on 64 pF and 3 pF at every corner, while the corner's netlist gives C1 71.82 pF at slow and 56.56 pF at fast (the note on the pump's typed capacitors). It now takes R, C1 and C2 from the filter's own devices in the corner's netlist. At slow and fast (`signoff sim signoff/eggtap.toml pump --corner slow --samples 0`, and the same with `--corner fast`, on commit 508b3ea) it gives the figures below. The static phase errors and the spur equal those of the CI run of commit 0315a29 at its rounding (slow -1.2 to +3.9 ps and -130.6 dBc, fast -1.6 to +0.2 ps and -95.1 dBc), and I_cp R moves from 0.090 to 0.101 V at slow and from 0.124 to 0.110 V at fast, by the capacitors' ratio to 64 pF.

| Figure | Slow | Fast |
|---|---|---|
| R, C1, C2 from the netlist | 6.577 kOhm, 71.82 pF, 3.369 pF | 4.600 kOhm, 56.56 pF, 2.652 pF |
| Static phase error at vmid - 0.3, -0.15, 0, +0.15, +0.3 V (ps) | 3.90, 1.49, 0.39, -0.36, -1.18 | -0.35, 0.21, 0.24, -1.33, -1.56 |
| Pump gain across the window (uA) | 15.21 to 15.53 | 22.49 to 23.87 |
| Pump gain at the 800 MHz point (uA) | 15.42 | 23.89 |
| I_cp R at the 800 MHz point (V) | 0.1014 | 0.1099 |
| vctl ripple fundamental, reference spur | 0.02 uV, -130.59 dBc | 1.26 uV, -95.07 dBc |
| vctl step with the reference 1 ns ahead (mV) | -2.90 | -4.99 |

Over ten mismatch samples at typical (seeds 1 to 10, each at its own vmid), the static phase error is as follows.

| Seed | vmid (V) | -0.3 V | -0.15 V | 0 | +0.15 V | +0.3 V |
|---|---|---|---|---|---|---|
| 1 | 0.784 | 16.88 | 14.71 | 12.93 | 8.50 | 0.70 |
| 2 | 0.723 | -7.39 | -8.15 | -8.83 | -8.50 | -8.67 |
| 3 | 0.781 | -4.74 | -5.54 | -7.13 | -9.62 | -12.54 |
| 4 | 0.777 | -2.98 | 0.23 | 4.32 | 8.39 | 14.12 |
| 5 | 0.741 | -14.25 | -13.38 | -13.17 | -12.61 | -15.12 |
| 6 | 0.793 | 17.17 | 16.28 | 15.19 | 14.63 | 14.27 |
| 7 | 0.734 | -0.59 | -1.37 | -3.77 | -5.15 | -7.45 |
| 8 | 0.736 | 18.17 | 16.71 | 15.71 | 16.01 | 19.49 |
| 9 | 0.731 | -0.35 | -0.67 | 0.96 | 2.99 | 7.46 |
| 10 | 0.738 | 5.47 | 4.32 | 3.38 | 2.43 | 0.05 |

The errors are in picoseconds, at vmid plus the offset in the column head. They span -15.1 to +19.5 ps, with a standard deviation of 10.5 ps over the 50 values, so the row of plus or minus 40 ps holds with about 20 ps to spare. The pump gain over the samples runs from 17.9 to 22.7 uA, because the bias cell's current varies from sample to sample. Before the source mirror was lengthened and the switches made to overlap, the pump bench gave -41.3 to +16.6 ps over the same ten samples.

The bench's deck now also carries the gates that the ring and the replica bias put on vctl, about 137 fF at every corner, read from their netlists and held at their own operating point, and the charge count takes their charge (the note on the pump deck's vctl load). On commit 11f550a the static phase error moved by at most 0.03 ps across the window at typical and fast, and its range by 0.01 ps at slow, no mismatch sample moved by more than 0.05 ps, and the pump gain at the 800 MHz point moved by at most 0.07%. The spur moved from -106.12 to -106.63 dBc at typical, from -130.59 to -125.01 dBc at slow and from -95.07 to -95.00 dBc at fast, and the vctl step with the reference 1 ns ahead fell by 3.4% to 3.9%, to -3.68 mV at typical.

## Headroom

A DC sweep of one sinking and one sourcing copy, with both switch states held and an ideal current into ibias (13 uA at the slow corner, about what the bias cell gives there, and 16 uA at the others), gives the following.

| Figure | Slow (ss, 1.71 V, 125 C) | Typical | Fast (ff, 1.89 V, -40 C) |
|---|---|---|---|
| Source against sink at vctl 0.4 V | +0.03% | +0.01% | +0.02% |
| Source against sink at vctl 1.1 V | -0.12% | -0.07% | -0.04% |
| Source against sink at vctl 1.3 V | -2.5% | -0.62% | -0.15% |
| vrep minus vctl at 0.4 V and 1.3 V | +10 mV, -38 mV | +7 mV, -30 mV | +8 mV, -20 mV |
| Sink mirror drain (ns) | 0.17 V | 0.14 V | 0.11 V |
| Source mirror V_SD at vctl 1.3 V | 0.17 V | 0.19 V | 0.19 V |

At the slow corner with vctl at 1.3 V, the source mirror has 0.17 V across it and the dummy buffer's tail about 0.08 V (operating point with both sides idle), so the source falls 2.5% below the sink. The slow corner's window ends at 1.015 V, where the difference is below 0.2%. At vctl 0.4 V the source and sink still match within 0.03% at every corner.

## Limits

The pump gain near lock is 19.3 uA at typical, about 1.2 times the nominal I_cp and close to the PFD's own width gain near lock. The version with break-before-make switches gave 21.5 uA in the same bench, so the loop's bandwidth and the model's charge curve must be taken again from this version.

With the reference 1 ns ahead, vctl moves by -3.82 mV at typical, against -4.34 mV with the previous version. The cause of this difference has not been found yet.

The spread over mismatch no longer comes mainly from the source mirror. The remaining contributors (the PFD's two paths, the gate drivers, the sink mirror and the amplifier's input pair) have not been separated.

## Running the testbench

The block testbench `benches/blocks/charge_pump_tb.sp` runs the pump alone at tt, 1.8 V and 27 C. Run it with `python3 scripts/run_blocks.py charge_pump`, which gives it the project's `.spiceinit`. It sweeps two static copies (one sinking, one sourcing) against vctl from 0.4 to 1.3 V, then pulses five copies preset to 0.45 to 1.05 V with `.ic` for two reference cycles. ibias is fed by 16 uA in parallel with 1 MOhm, so the pump receives about 15.3 uA, and each input is driven by a kit `inv_1` with 4 fF of wire. The loop filter is an ideal R of 5.5 kOhm in series with 64 pF, and 3 pF across them. The net charge is integrated at vctl over the second cycle, and the static phase error is that charge divided by the sink current at the same vctl, without the PFD's gain. It stops without transient figures if the transient ends early.

The run with this version gave the figures below. Each input edge has 79 ps rise and 33 ps fall, and up is 137 ps wide at 0.9 V.

| Figure | Value |
|---|---|
| Sink (UP) current, vctl 0.4 to 1.3 V | 15.30 to 15.37 uA |
| Source (DN) current, vctl 0.4 to 1.3 V | 15.28 to 15.36 uA |
| Worst mismatch, source against sink | -0.56% at 1.3 V |
| Power from vdd, 50 MHz pulses | 91.6 uW |
| Power including I_cp into ibias | 120.4 uW |

| vctl | Net charge | Static phase error | Ripple, peak to peak |
|---|---|---|---|
| 0.45 V | 0.014 fC | 0.9 ps | 0.29 mV |
| 0.60 V | -0.056 fC | -3.7 ps | 0.26 mV |
| 0.75 V | -0.084 fC | -5.5 ps | 0.22 mV |
| 0.90 V | -0.085 fC | -5.5 ps | 0.22 mV |
| 1.05 V | -0.081 fC | -5.3 ps | 0.28 mV |

The whole run takes about 5 minutes on one thread.
