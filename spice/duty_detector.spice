* Duty detector
.subckt duty_detector ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel1 sel0 mode en clk cmp ibias vdd vss

* Select decode
XMsel0n sel0_b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMsel0p sel0_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balance
XMsel1n sel1_b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMsel1p sel1_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balance
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balance
XMmoden mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMmodep mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balance

* Pair 0 select, en & !sel1 & !sel0
XMd0n1 pick0_b en d0x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd0n2 d0x sel1_b d0y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd0n3 d0y sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd0p1 pick0_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMd0p2 pick0_b sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMd0p3 pick0_b sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMi0n pick0 pick0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMi0p pick0 pick0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balance

* Pair 1 select, en & !sel1 & sel0
XMd1n1 pick1_b en d1x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd1n2 d1x sel1_b d1y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd1n3 d1y sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd1p1 pick1_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMd1p2 pick1_b sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMd1p3 pick1_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMi1n pick1 pick1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMi1p pick1 pick1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balance

* Pair 2 select, en & sel1 & !sel0
XMd2n1 pick2_b en d2x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd2n2 d2x sel1 d2y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd2n3 d2y sel0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd2p1 pick2_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMd2p2 pick2_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMd2p3 pick2_b sel0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMi2n pick2 pick2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMi2p pick2 pick2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balance

* Pair 3 select, en & sel1 & sel0
XMd3n1 pick3_b en d3x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd3n2 d3x sel1 d3y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd3n3 d3y sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3-high stack
XMd3p1 pick3_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMd3p2 pick3_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMd3p3 pick3_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMi3n pick3 pick3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMi3p pick3 pick3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balance

* Pair mux, one gate per phase
* Every phase sees the same gate whether picked or not. The picked pair also sees mux_a or mux_b behind the gate.
XMta0n ph0 pick0 mux_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size for input load
XMta0p ph0 pick0_b mux_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, evens the gate resistance
XMta1n ph1 pick1 mux_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size for input load
XMta1p ph1 pick1_b mux_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, evens the gate resistance
XMta2n ph2 pick2 mux_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size for input load
XMta2p ph2 pick2_b mux_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, evens the gate resistance
XMta3n ph3 pick3 mux_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size for input load
XMta3p ph3 pick3_b mux_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, evens the gate resistance
XMtb4n ph4 pick0 mux_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size for input load
XMtb4p ph4 pick0_b mux_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, evens the gate resistance
XMtb5n ph5 pick1 mux_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size for input load
XMtb5p ph5 pick1_b mux_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, evens the gate resistance
XMtb6n ph6 pick2 mux_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size for input load
XMtb6p ph6 pick2_b mux_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, evens the gate resistance
XMtb7n ph7 pick3 mux_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size for input load
XMtb7p ph7 pick3_b mux_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, evens the gate resistance

* Two-pole averagers
XR1a mux_a filter_a1 vss sky130_fd_pr__res_high_po_0p35 l=39.6 $ 40k, light phase load
XC1a filter_a1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ 80 fF, 6 ns with R1 and the second section
XR2a filter_a1 filter_a vss sky130_fd_pr__res_high_po_0p35 l=49.2 $ 50k, 4 ns with the preamp gates
XC2a filter_a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, preamp gates add about 70 fF
XR1b mux_b filter_b1 vss sky130_fd_pr__res_high_po_0p35 l=39.6 $ 40k, light phase load
XC1b filter_b1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ 80 fF, 6 ns with R1 and the second section
XR2b filter_b1 filter_b vss sky130_fd_pr__res_high_po_0p35 l=49.2 $ 50k, 4 ns with the preamp gates
XC2b filter_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, preamp gates add about 70 fF

* Build the 50% reference
* The mux gate passes a high level through its pfet alone and a low level through its
* nfet alone, so one copy of each feeds an averager resistor from its rail. Each resistor
* is four strings of four R1 units, because two single units differ by 0.8% sigma, which
* is 3.5 mV at the reference.
XMrefp ref_h en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the mux pfet, on with en
XMrefn ref_l en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the mux nfet, on with en
XRrh00 ref_h rh0_1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh01 rh0_1 rh0_2 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh02 rh0_2 rh0_3 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh03 rh0_3 ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh10 ref_h rh1_1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh11 rh1_1 rh1_2 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh12 rh1_2 rh1_3 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh13 rh1_3 ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh20 ref_h rh2_1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh21 rh2_1 rh2_2 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh22 rh2_2 rh2_3 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh23 rh2_3 ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh30 ref_h rh3_1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh31 rh3_1 rh3_2 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh32 rh3_2 rh3_3 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrh33 rh3_3 ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl00 ref_l rl0_1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl01 rl0_1 rl0_2 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl02 rl0_2 rl0_3 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl03 rl0_3 ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl10 ref_l rl1_1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl11 rl1_1 rl1_2 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl12 rl1_2 rl1_3 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl13 rl1_3 ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl20 ref_l rl2_1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl21 rl2_1 rl2_2 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl22 rl2_2 rl2_3 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl23 rl2_3 ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl30 ref_l rl3_1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl31 rl3_1 rl3_2 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl32 rl3_2 rl3_3 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XRrl33 rl3_3 ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=39.6
XC1r ref_r1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ copy of C1a
XR2r ref_r1 filter_r vss sky130_fd_pr__res_high_po_0p35 l=49.2 $ copy of R2a
XC2r filter_r vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ copy of C2a

* Steer the b input of the preamp
* Side a passes an always-on copy of the same gates, so both inputs see their leakage and delay.
XMsbn filter_b mode_b pre_in_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair compare in mode 0
XMsbp filter_b mode pre_in_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pair compare in mode 0
XMsrn filter_r mode pre_in_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reference in mode 1
XMsrp filter_r mode_b pre_in_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reference in mode 1
XMsan filter_a vdd pre_in_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, matches side b
XMsap filter_a vss pre_in_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, matches side b
XMsad filter_a vss pre_in_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off, matches the second gate on side b
XMsaq filter_a vdd pre_in_a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ held off, matches the second gate on side b

* Preamp bias
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low V_ov for tail headroom
XMtail pre_switch ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1, 10 uA tail
XMtailen pre_tail en pre_switch vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low drop power-down switch

* Preamp
XMpa pre_n pre_in_a pre_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 12 um2, 1.4 mV sigma
XMpb pre_p pre_in_b pre_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 12 um2, 1.4 mV sigma
XRla vdd pre_n vss sky130_fd_pr__res_high_po_0p35 l=99.3 $ 100k, gain about 12
XRlb vdd pre_p vss sky130_fd_pr__res_high_po_0p35 l=99.3 $ 100k, gain about 12
XCla pre_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, third pole near 3.5 ns
XClb pre_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, third pole near 3.5 ns

* Clock gate
XMcg1 clk_gate_b clk cg_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high stack
XMcg2 cg_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high stack
XMcg3 clk_gate_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches stack
XMcg4 clk_gate_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches stack
XMcg5 clk_gate clk_gate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives tail and resets
XMcg6 clk_gate clk_gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives tail and resets

* StrongARM latch
XMsat sa_tail clk_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast regeneration
XMsa1 sa_x1 pre_p sa_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.7 mV sigma, divided by preamp gain
XMsa2 sa_x2 pre_n sa_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4.7 mV sigma, divided by preamp gain
XMsn1 latch_a latch_b sa_x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration pair
XMsn2 latch_b latch_a sa_x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration pair
XMsp1 latch_a latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration pair
XMsp2 latch_b latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration pair
XMsr1 latch_a clk_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset in 1 ns
XMsr2 latch_b clk_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset in 1 ns
XMsr3 sa_x1 clk_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears memory
XMsr4 sa_x2 clk_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears memory

* Latch output buffers
* Load both latch outputs alike to keep the regeneration balanced.
XMob1n set latch_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal load on latch_a
XMob1p set latch_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal load on latch_a
XMob2n reset latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal load on latch_b
XMob2p reset latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal load on latch_b

* Hold latch, cleared while en is low
XMh1n state_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMh2n state_b state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMh1p h_x set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high stack
XMh2p state_b state h_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high stack
XMh3n state reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMh4n state state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMh5n state en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic, min size
XMh3p h_y reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high stack
XMh4p h_z state_b h_y vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high stack
XMh5p state en_b h_z vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3-high stack

* Output driver
XMcmpn cmp state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives logic input and wire
XMcmpp cmp state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives logic input and wire

.ends duty_detector
