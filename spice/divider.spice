* EGGTAP feedback divider

.subckt divider clk nsel2 nsel1 nsel0 rstb out vdd vss

* Buffer the input clock
XMin_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on phase 0
XMin_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for mobility
XMdrv_n clk_int clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3 from input stage
XMdrv_p clk_int clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for mobility
* wire estimate
CWclk_n clk_n vss 1f
* wire estimate
CWclk_int clk_int vss 3f

* Toggle the prescaler, first stage gate NOR(prescale, swallow)
XMtog_p1 tog_u1 prescale vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high stack, charges in T/2
XMtog_p2 tog_u2 swallow tog_u1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high stack, charges in T/2
XMtog_p3 tog_a clk_int tog_u2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high stack, charges in T/2
XMtog_n1 tog_a prescale vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ discharge has a full cycle
XMtog_n2 tog_a swallow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ discharge has a full cycle

* Evaluate the toggle stage
XMtog_bp tog_b clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in T/2
XMtog_bn1 tog_b tog_a tog_v vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate
XMtog_bn2 tog_v clk_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate

* Drive the prescaler output
XMtog_qp prescale tog_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives feedback and inverter
XMtog_qn1 prescale tog_b tog_w vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, matches pfet
XMtog_qn2 tog_w clk_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, matches pfet

* Invert the prescaler output
XMpre_n prescale_n prescale vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on dynamic node
XMpre_p prescale_n prescale vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for mobility

* Sample the swallow request, first stage gate NOR(prescale_n, mode_n)
* Reset pulls this node high and opens its pull-down, so swallow stays high and
* the prescaler parks with prescale low while rstb is low.
XMsw_p1 sw_u1 prescale_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high stack, charges in T/2
XMsw_p2 sw_u2 mode_n sw_u1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high stack, charges in T/2
XMsw_p3 sw_a clk_int sw_u2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-high stack, charges in T/2
XMsw_pr sw_a rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, static reset only
XMsw_n1 sw_a prescale_n sw_r vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ discharge has a full cycle
XMsw_n2 sw_a mode_n sw_r vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ discharge has a full cycle
XMsw_nr sw_r rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, hides the reset stack

* Evaluate the swallow stage
XMsw_bp sw_b clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in T/2
XMsw_bn1 sw_b sw_a sw_v vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate
XMsw_bn2 sw_v clk_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate

* Drive the swallow flag
XMsw_qp swallow sw_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one gate pair
XMsw_qn1 swallow sw_b sw_w vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stacked, matches pfet
XMsw_qn2 sw_w clk_int vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stacked, matches pfet
* wire estimate
CWtspc prescale vss 1f

* Buffer the counter clock
Xcount_buf prescale_n vss vss vdd vdd count_clk sky130_fd_sc_hd__clkbuf_2 $ five flop clocks
* wire estimate
CWcount_clk count_clk vss 4f

* Invert the ratio select
Xinv_nsel1 nsel1 vss vss vdd vdd nsel1_n sky130_fd_sc_hd__inv_1 $ static, min size
Xinv_nsel2 nsel2 vss vss vdd vdd nsel2_n sky130_fd_sc_hd__inv_1 $ static, min size

* Count from 3 - nsel[2:1] up to 7
* The state bits reload from the registered terminal flag, which keeps the
* decode out of the reload path at 800 MHz counter rate.
Xnext0 terminal nsel1_n count0 vss vss vdd vdd next0 sky130_fd_sc_hd__a21bo_1 $ min size meets 1.25 ns
Xtoggle1 count0 count1 vss vss vdd vdd toggle1 sky130_fd_sc_hd__xor2_1 $ min size meets 1.25 ns
Xnext1 terminal nsel2_n toggle1 vss vss vdd vdd next1 sky130_fd_sc_hd__a21o_1 $ min size meets 1.25 ns
Xcarry count0 count1 vss vss vdd vdd carry sky130_fd_sc_hd__and2_1 $ min size meets 1.25 ns
Xnext2 count2 carry vss vss vdd vdd next2 sky130_fd_sc_hd__xor2_1 $ min size meets 1.25 ns
Xnext_terminal count0 count1 count2 vss vss vdd vdd next_terminal sky130_fd_sc_hd__and3b_1 $ min size meets 1.25 ns

* Hold the counter state
* Reset loads 6, one count short of the terminal state, so the first output
* edge follows rstb after a short fixed delay whatever N is.
Xbit0 count_clk next0 rstb vss vss vdd vdd count0 sky130_fd_sc_hd__dfrtp_1 $ min size meets 1.25 ns
Xbit1 count_clk next1 rstb vss vss vdd vdd count1 sky130_fd_sc_hd__dfstp_1 $ min size meets 1.25 ns
Xbit2 count_clk next2 rstb vss vss vdd vdd count2 sky130_fd_sc_hd__dfstp_1 $ min size meets 1.25 ns
Xterminal count_clk next_terminal rstb vss vss vdd vdd terminal sky130_fd_sc_hd__dfrtp_1 $ min size meets 1.25 ns

* Request one swallow in the terminal cycle when N is odd
Xmode terminal nsel0 vss vss vdd vdd mode_n sky130_fd_sc_hd__nand2_1 $ drives one gate pair

* Retime the output on the counter clock
Xretime count_clk terminal rstb vss vss vdd vdd out sky130_fd_sc_hd__dfrtp_2 $ sharp edge into the PFD

.ends divider
