# First-stage spread from the loads and the inverters

A first stage of one nfet pair (W 8, L 0.5 um, about 110 uA) with pfet_01v8_lvt diode and cross-coupled loads, followed by two inverters, still gave 7.0 ps rms interval error over ten seeds in a development deck that drove eight such stages from ideal 800 MHz differential sines of 0.75 to 1.7 V (tt). Removing the mismatch of one device group at a time (by a large `mult` in a copy of the netlist, which the kit's models use only in the mismatch term) showed that the lvt loads gave 6.2 ps and the inverters 4.2 ps, and the pair almost nothing. The stage output slews at about 5 mV/ps, so the lvt threshold spread of the loads (about 15 mV) and of the inverters' trip points turns directly into time.

Larger loads or inverters made it worse, because the extra capacitance slowed the node more than the area reduced the spread. What helped was current. The two buffers on n(k) and n(k+4) were merged into one stage with both outputs, which doubles the current of each stage at the same power, and the stage now carries close to a ring tail's current. That gives 3.25 ps rms at the first-stage outputs (`ring_phases.py`, tt, 800 MHz, seeds 1 to 10), still above the 1.0 ps budget.

Two other stages were tried and dropped. Poly resistor loads have no threshold spread, but with the ring nodes reaching 1.7 V the pair's tail node sits near 1 V, so the outputs stayed above 1 V and no CMOS threshold fitted between them. A pair driving a cross-coupled inverter pair directly switched within 3 ps of the crossing, but its switching point depended on the input levels (2.2 ps rms with a 0.65 V low level, 13 ps with 0.85 V).

## Converters at the crossing (third attempt)

The third attempt kept the pair and its loads and tried converters behind them that should switch where oa meets ob. `benches/dev/ring_converter.py` drives four stages from ideal 800 MHz sines (0.79 to 1.8 V, 1/8 period apart) at tt over seeds 1 to 10 and takes every spread within a seed, so that a shift common to the seed drops out. With `--exact` it runs one device group without mismatch.

For the present stage, the phase edges spread by 2.02 ps rms and the crossing of oa and ob by only 0.63 ps (`ring_converter.py present`). Running one group at a time without mismatch gives these shares of the edge spread:

| device group | share of the edge spread |
|---|---|
| inverters and their tie | 1.47 ps |
| loads | 1.27 ps |
| output inverters | 0.66 ps |
| pair and tail | 0.47 ps |

The loads take far more at the phase than at the crossing (0.28 ps), because a load that is off by a few mV moves the single-ended level that the inverter compares. A converter that switched at the crossing would remove the first two rows.

| converter (`ring_converter.py` variant) | interval rms | worst |
|---|---|---|
| inverters with a weak tie (`present`) | 3.22 ps | 10.1 ps |
| inverters with pfet_01v8_lvt pull-ups and no tie, trip near the crossing (`lvt_inverter`) | 2.86 ps | 7.6 ps |
| a second pair (W 4, L 0.3 um) into a cross-coupled inverter pair (`latch`) | 2.37 ps | 6.6 ps |
| one self-biased complementary amplifier (Bazes) per phase with pfet_01v8_lvt devices, behind cross-coupled loads of 0.8 of the diode (`complementary`) | 2.15 ps | 5.3 ps |

The complementary amplifier went into the ring, with 16 more transistors, and it did worse there than the present stage. Over seeds 1 to 10 at tt, band 2, vctl 0.790 V with the chip's phase load (`ring_phases.py phases`, tag `t3`, about 811 MHz), the first-stage outputs gave 3.53 ps rms and 11.2 ps worst, against 3.25 ps and 8.86 ps for the present stage (tag `final`). Over seeds 1 to 20 with the phase buffers replaced by their input devices (`--light`, tags `t3_light_complementary` and `t3_light_present`), it gave 3.67 ps rms against 3.44 ps. It was taken out, and the cell keeps the second attempt's stage, which gives 3.37 ps rms and 8.65 ps worst with the phase buffer now in the tree (tag `t3_final`). The sine deck ranks converters differently from the ring, so a converter must be judged in the ring.

None of the converters switches at the crossing. The complementary amplifier's bias leg cannot follow inputs that slew at about 12 mV/ps. Its phases come 314 ps after the ring crossing, against 230 ps for the present stage, and in an earlier sizing (cross-coupled loads 0.6 of the diode) its output switched about 145 ps after the crossing, when ob had reached about 1.2 V. It is then one more single-ended threshold on the stage's large swing. Note that a pfet_01v8 is too weak for such a converter at these levels. At W 8, L 0.3 um and a source-gate voltage of 1.2 V it carries about 75 uA, where a pfet_01v8_lvt of W 8, L 0.35 um carries 550 uA, and with pfet_01v8 devices the amplifier took about 200 ps longer to switch.

Even a perfect converter would only just meet the 1.0 ps budget. The crossing alone spreads by 0.63 ps an edge, or about 0.9 ps an interval, before the ring nodes' 1.41 ps are added. Ten seeds fix such figures only to about a quarter, because an earlier copy of the deck that drew its samples in another device order gave 0.82 ps at the crossing and 2.55 ps for the present stage. The pair takes most of it, and its size is held by the range, because its gates load the ring nodes and the slow corner's top (1243 MHz in band 0) is only 4% above 1.2 GHz. The remaining ways are a pair of about four times the area with the ring's own capacitance cut to keep the range, or a trim that takes out the first stage's static spread together with the phase buffer's.
