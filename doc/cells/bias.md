# Bias cell

The bias cell gives the PLL its bias currents and the centre of the control window. A constant-gm core sets 5 uA per branch and feeds every amplifier in the cell. The charge pump current is built apart from the core, as a share of vdd forced across a poly resistor, so that I_cp times the loop filter's R is a resistor ratio times vdd. vmid sits one ring load V_SG below vdd and is driven by a push-pull unity-gain buffer that can charge and discharge the loop filter through the preset switch.

## Ports

| port | direction | function |
|---|---|---|
| `ibias_cp` | output | I_cp, 16 uA sourced into the pump's diode-connected nfet |
| `ibias_buf` | output | 10 uA constant-gm current sourced into the duty detector's diode-connected nfet |
| `ibias_trim0` to `ibias_trim3` | output | 5 uA constant-gm current for the trim legs of phase buffer k, sourced into its diode-connected nfet |
| `vmid` | output | buffered centre of the control window, 0.75 V at typical |
| `en` | input | CMOS level, high enables the cell and low powers it down |
| `vdd` | supply | 1.71 to 1.89 V |
| `vss` | supply | 0 V |

## Operation

The core is a beta multiplier with K = 4 (XM1 to XM4) and a res_high_po source resistor (XRS). Its pfet gate `pb` drives the 10 uA output, the four 5 uA trim outputs (XMTR0 to XMTR3, each a copy of XM3) and the tails of the two amplifiers. When you assert `en`, a weak pull-up turns on the kick device XMS3, which lifts `nb` from vdd until the sense device XMS1, a copy of XM1, carries more than the pull-up and turns the kick off. The cell starts from 0 V on every node without help.

I_cp comes from twelve unit resistors R_u (res_high_po_0p35, about 50 kOhm each) that divide vdd by three. An lvt-input amplifier forces this `vref` across R_b = 3 R_u through XMP, and XMO copies XMP four times, which gives

I_cp = 4 (vdd / 3) / (3 R_u) = 4 vdd / (9 R_u).

The loop is Miller compensated from `xg` to `vs` by 0.5 pF with one unit resistor in series. Because every resistor in the path is a res_high_po unit, I_cp follows 1/R of the kit's poly, and I_cp times the loop filter's R stays within the supply tolerance.

vmid is set by a copy of the ring's load device (pfet_01v8_lvt, L = 0.35 um) at 8 uA/um and 2.1 unit resistors below it, all carrying I_b = vref / R_b. The resistor drop is 0.42 V at 1.8 V and scales with vdd. At typical the ring load then has V_SG = 1.05 V at vmid, which is 0.43 V above its threshold (0.62 V at 1 uA W/L and 0.1 V drain bias). An nfet-input amplifier compares vmid with this node and drives an nfet and a pfet follower through a diode level shifter. The shifter copies a fifth of each follower, so the output pair idles at about 14 uA. The nfet follower sources the filter charge and the pfet follower sinks it. XMR and XMGP have their bodies tied to their sources, so each needs its own n-well when the cell is drawn.

With `en` low the divider switch opens at its foot, `pb` and `xg` are pulled to vdd, `nb`, the buffer gate and vmid are pulled to vss, and the cell draws under 1 nW at typical.

## Results at typical

All figures come from `benches/blocks/bias_tb.sp` (tt, 1.8 V, 27 C). The pump and detector are replaced by diode-connected nfet_01v8 stand-ins (W = 2 um, L = 1 um), and each trim output by the phase buffer's diode of five W 0.42, L 0.5 units. vmid drives a 1 kOhm res_high_po_1p41 and a 67 pF MIM capacitor in series. Settling is counted from the en edge to the last time a signal is outside 1% of its final value.

| figure | value |
|---|---|
| I_cp | 16.03 uA |
| I_buf | 10.01 uA |
| each trim output | 5.01 uA |
| vmid | 0.750 V |
| V_SG of the ring load at vmid | 1.050 V |
| overdrive of the ring load at vmid | 0.434 V |
| supply power, enabled | 170.9 uW |
| supply power, en low | 0.35 nW |
| start-up (I_cp, I_buf and vmid within 1%) | 551 ns |
| filter node within 1% of vmid after start-up | 667 ns |
| filter node 0.3 V above vmid, settling to 1% | 299 ns |
| filter node 0.3 V below vmid, settling to 1% | 214 ns |
| I_cp for a drain voltage of 0.40 to 1.20 V | 15.94 to 16.11 uA |

The testbench runs in about 40 s, of which the model library takes about 12 s. The four trim outputs added 36 uW and, through their gates on `pb`, 60 ns to the start-up. The corner table below was measured before they were added and was not run again.

## Corners

The same testbench was run with the kit's ss and ff models and the resistor corner that goes with them. The slow corner uses ss, res high, 1.71 V and 125 C, and the fast corner uses ff, res low, 1.89 V and -40 C. The I_cp R column comes from an operating point with the testbench loads. It multiplies I_cp by a res_high_po_1p41 of l = 22.67 um (5.50 kOhm at typical, drawn as the loop filter's R) at the same corner and is given relative to typical.

| corner | I_cp | I_cp R | I_buf | vmid | overdrive at vmid | power | start-up |
|---|---|---|---|---|---|---|---|
| typical | 16.03 uA | 1.000 | 10.01 uA | 0.750 V | 0.434 V | 135 uW | 490 ns |
| slow | 13.08 uA | 0.975 | 10.55 uA | 0.715 V | 0.381 V | 116 uW | 525 ns |
| fast | 19.63 uA | 1.024 | 9.95 uA | 0.819 V | 0.481 V | 163 uW | 432 ns |

With a res_high_po_0p35 reference of the same value, which has the width of the R_u units, I_cp R moves by -5.3% and +5.5%. That is the vdd share itself, and the wider reference offsets part of it through its smaller width bias.

An ac analysis at the three corners, with each loop broken at its amplifier input in a copy of the cell kept outside the project, gives a phase margin of at least 67 degrees for the vmid buffer (unity gain at 2.5 to 5.5 MHz) and at least 86 degrees for the I_cp loop (2.7 to 4.9 MHz). With only 100 fF on vmid the buffer keeps 76 degrees at typical.

## Known limits

At ss, -40 C and 1.71 V with low resistors, the lvt threshold rises to 0.80 V and vmid falls to 0.59 V. The control window then reaches down to 0.29 V, below the pump's 0.4 V limit. This follows from the definition of vmid and not from the buffer, so it must be settled at the level of the window. The fast and hot crossing (ff, 125 C, 1.71 V, res high) gives vmid = 0.91 V and stays inside.

When the preset closes with the filter 0.3 V away, vmid itself is pulled 0.13 to 0.26 V towards the filter for a few tens of nanoseconds before the buffer recovers. The filter node still settles within 0.5 us at every corner that was run. With the loop filter cell itself on vmid (a deck kept outside the project, typical), a preset from vctl = 1.04 V or 0.45 V brings vctl within 7.5 mV of vmid in 0.51 us and within 1 mV in 1.3 us.

The constant-gm output follows the kit's resistor and mobility. It stays within 10.0 +/- 0.6 uA at the three corners but reaches 15 uA at ff, 125 C and 1.89 V with low resistors. The cell draws 196 uW there, from an operating point with the testbench loads.
