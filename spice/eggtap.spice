* EGGTAP top level

.subckt eggtap ref_clk en pfd_en preset band2 band1 band0 nsel2 nsel1 nsel0 rstb
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ common0_4 common0_3 common0_2 common0_1 common0_0 common1_4 common1_3 common1_2 common1_1 common1_0
+ common2_4 common2_3 common2_2 common2_1 common2_0 common3_4 common3_3 common3_2 common3_1 common3_0
+ trim0_half trim1_half trim2_half trim3_half common0_half common1_half common2_half common3_half
+ sel1 sel0 mode det_en phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ div_out vctl cmp vdd vss

* reference buffer
xrefbuf1 ref_clk vss vss vdd vdd ref_bar sky130_fd_sc_hd__inv_2
xrefbuf2 ref_bar vss vss vdd vdd ref sky130_fd_sc_hd__inv_4

* bias and loop
xbias ibias_cp ibias_buf ibias_trim0 ibias_trim1 ibias_trim2 ibias_trim3 vmid en vdd vss bias
xpfd ref div_out pfd_en up upb dn dnb vdd vss pfd
xpump up upb dn dnb vctl ibias_cp vdd vss charge_pump
xfilter vctl vmid preset vdd vss loop_filter

* oscillator
xreplica vctl vbn vdd vss replica_bias
xring vctl vbn band2 band1 band0 ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 vdd vss ring

* phase buffers, pair k is phase k and k+4
xpair0 ring0 ring4 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim0_half
+ common0_4 common0_3 common0_2 common0_1 common0_0 common0_half phase0 phase4 ibias_trim0
+ vdd vss phase_buffer
xpair1 ring1 ring5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim1_half
+ common1_4 common1_3 common1_2 common1_1 common1_0 common1_half phase1 phase5 ibias_trim1
+ vdd vss phase_buffer
xpair2 ring2 ring6 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim2_half
+ common2_4 common2_3 common2_2 common2_1 common2_0 common2_half phase2 phase6 ibias_trim2
+ vdd vss phase_buffer
xpair3 ring3 ring7 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim3_half
+ common3_4 common3_3 common3_2 common3_1 common3_0 common3_half phase3 phase7 ibias_trim3
+ vdd vss phase_buffer

* feedback divider on phase 0
xdivider phase0 nsel2 nsel1 nsel0 rstb div_out vdd vss divider

* divider input dummies on phases 1 to 7, copies of the divider's two input inverters
xmdummy1_in_n dummy1_a phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdummy1_in_p dummy1_a phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy1_drive_n dummy1_b dummy1_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy1_drive_p dummy1_b dummy1_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_dummy1_a dummy1_a vss 1f
cw_dummy1_b dummy1_b vss 3f
xmdummy2_in_n dummy2_a phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdummy2_in_p dummy2_a phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy2_drive_n dummy2_b dummy2_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy2_drive_p dummy2_b dummy2_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_dummy2_a dummy2_a vss 1f
cw_dummy2_b dummy2_b vss 3f
xmdummy3_in_n dummy3_a phase3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdummy3_in_p dummy3_a phase3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy3_drive_n dummy3_b dummy3_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy3_drive_p dummy3_b dummy3_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_dummy3_a dummy3_a vss 1f
cw_dummy3_b dummy3_b vss 3f
xmdummy4_in_n dummy4_a phase4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdummy4_in_p dummy4_a phase4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy4_drive_n dummy4_b dummy4_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy4_drive_p dummy4_b dummy4_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_dummy4_a dummy4_a vss 1f
cw_dummy4_b dummy4_b vss 3f
xmdummy5_in_n dummy5_a phase5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdummy5_in_p dummy5_a phase5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy5_drive_n dummy5_b dummy5_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy5_drive_p dummy5_b dummy5_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_dummy5_a dummy5_a vss 1f
cw_dummy5_b dummy5_b vss 3f
xmdummy6_in_n dummy6_a phase6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdummy6_in_p dummy6_a phase6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy6_drive_n dummy6_b dummy6_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy6_drive_p dummy6_b dummy6_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_dummy6_a dummy6_a vss 1f
cw_dummy6_b dummy6_b vss 3f
xmdummy7_in_n dummy7_a phase7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdummy7_in_p dummy7_a phase7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy7_drive_n dummy7_b dummy7_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdummy7_drive_p dummy7_b dummy7_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_dummy7_a dummy7_a vss 1f
cw_dummy7_b dummy7_b vss 3f

* duty detector on all eight phases
xdetector phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 sel1 sel0 mode det_en ref cmp ibias_buf
+ vdd vss duty_detector

* wire estimates between blocks
cw_vctl vctl vss 20f
cw_vbn vbn vss 15f
cw_vmid vmid vss 10f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_ref ref vss 5f
cw_div div_out vss 5f
cw_ibias_cp ibias_cp vss 10f
cw_ibias_buf ibias_buf vss 10f
cw_ibias_trim0 ibias_trim0 vss 10f
cw_ibias_trim1 ibias_trim1 vss 10f
cw_ibias_trim2 ibias_trim2 vss 10f
cw_ibias_trim3 ibias_trim3 vss 10f

.ends eggtap
