# Charge pump

The charge pump sinks I_cp from vctl while up is high and sources I_cp into vctl while dn is high. It follows the current matching scheme of J.-S. Lee, M.-S. Keel, S.-I. Lim and S. Kim, "Charge pump with perfect current matching characteristics in phase-locked loops". A replica of the output branch, with its switches held on, is kept at vctl by an amplifier that sets the gate of the PMOS source, so the source current equals the sink current wherever vctl sits in the window. Because the ring's gain is negative, up drives the NMOS sink, and a leading reference pulls vctl down.

Both currents are cascoded and always flow. Each one is steered by a pair of switches, either to vctl or to a dummy node vdum that a unity-gain buffer holds at vctl. The switch node therefore sees the same voltage in both states, and a switching event moves little charge.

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

The subcircuit is `charge_pump` in `spice/charge_pump.spice`, with the ports in the order `up upb dn dnb vctl ibias vdd vss`.

## Circuit

| Block | Devices | Function |
|---|---|---|
| Input mirror | XMN0, XMN0C | Cascoded diode at ibias, 1:1 with the sink |
| Bias legs | XMNBP to XMPPC | 4 uA tail bias (vpb), cascode gates vnc (about 1.0 V) and vpc (about 0.95 V) |
| Sink | XMNS, XMNC, XMNWO, XMNWD | 16/1 um nfet, 4/0.5 um cascode, lvt steering pair |
| Source | XMPS, XMPC, XMPWO, XMPWD | 16/0.5 um lvt pfet, 8/0.5 um cascode, pfet steering pair |
| Replica | XMPRS to XMNRS, XCREP | Copy of the sink and source with both switches on, 1.8 pF at vrep |
| Replica amplifier | XMPTA to XMPO | lvt pair on vctl and vrep, output mirrored into the diode XMPO that sets vbp |
| Dummy buffer | XMPTB to XMNLD, XCDUM | lvt follower that holds vdum at vctl, 0.5 pF at vdum |

The replica loop has its dominant pole at vrep. XMPO carries about 2 uA and is narrower than an eighth of the source, because the source runs at a lower V_SD and would otherwise need the pair unbalanced by 50 to 100 mV. The lvt input pairs run in weak inversion so that the tails keep their headroom with vctl at 1.3 V. Neither loop has an off state, because every bias comes from ibias without feedback. In a start-up run at tt, a supply and ibias ramp of 200 ns from zero settles with vrep and vdum within 10 mV of vctl.

The sink switches are lvt so that they still have overdrive with vctl at 1.3 V. The switches are small, because their charge injection and feedthrough, not the current mismatch, set the reference spur.

While only one of up and dn is held high, the steered current of the other side flows into vdum, which the 4 uA buffer cannot absorb, so vdum runs to a rail. This does not affect the current into vctl, and vdum comes back at about 8 mV/ns once the pulses are balanced again.

## Results

The figures below come from `benches/blocks/charge_pump_tb.sp` at tt, 1.8 V and 27 C. ibias is fed by 16 uA in parallel with 1 MOhm, so the pump receives 15.35 uA. Each of up, upb, dn and dnb is driven by a kit `inv_1` with 4 fF of wire, which gives 55 ps rise, 23 ps fall and a 152 ps pulse at 0.9 V. The loop filter is an ideal R of 5.5 kOhm in series with 64 pF, and 3 pF across them. The net charge is integrated at vctl over the second cycle, and the static phase error is that charge divided by the sink current at the same vctl. A positive error means that the reference must lead in lock.

| Figure | Value |
|---|---|
| Sink (UP) current, vctl 0.4 to 1.3 V | 15.32 to 15.36 uA |
| Source (DN) current, vctl 0.4 to 1.3 V | 15.30 to 15.35 uA |
| Worst mismatch, source against sink | -0.36% at 1.3 V |
| Power from vdd, 50 MHz pulses | 89.5 uW |
| Power including I_cp into ibias | 118.3 uW |

| vctl | Net charge | Static phase error | Ripple, peak to peak |
|---|---|---|---|
| 0.45 V | 0.091 fC | 5.9 ps | 0.16 mV |
| 0.60 V | 0.031 fC | 2.0 ps | 0.16 mV |
| 0.75 V | 0.021 fC | 1.3 ps | 0.15 mV |
| 0.90 V | 0.025 fC | 1.6 ps | 0.15 mV |
| 1.05 V | 0.046 fC | 3.0 ps | 0.26 mV |

The first cycle agrees with the second within 4%. A DC sweep of one sinking and one sourcing copy, fed with an ideal 16 uA, gives a worst mismatch of -0.87% at 1.3 V at ss, 1.71 V and 125 C, and -0.28% at 1.3 V at ff, 1.89 V and -40 C.

## Limits

The sink switch needs its gate about 0.45 V above vctl, so the pump is sensitive to a slow rising edge on up at high vctl. With the drivers loaded to 76 ps rise and 33 ps fall, the error at 1.05 V reaches 0.63 fC (about 41 ps) in a three-point copy of the testbench at tt. Keep the rise time of the PFD outputs at 55 ps or less, or make the rise and fall times equal. With ideal 60 ps edges on both, the error in the same copy stays between -5.1 and -1.6 ps at 0.45, 0.75 and 1.05 V.

## Running the testbench

Run the deck with `python3 scripts/run_blocks.py charge_pump`, which gives it the project's `.spiceinit`. The model library takes about 12 s to load, and the whole run takes about 4 minutes on one thread. The bench sweeps two static copies (one sinking, one sourcing) against a swept vctl, then pulses five copies preset to the five control voltages with `.ic` for two reference cycles. It stops without transient figures if the transient ends early.
