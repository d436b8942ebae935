* EGGTAP charge pump testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/charge_pump.spice
.options method=trap
.temp 27

* Set the supplies
Vdd vdd 0 1.8
Vddq vddq 0 1.8

* Shape reset pulses at 50 MHz
Vpos pos 0 pulse(0 1.8 10n 60p 60p 118p 20n)
Vneg neg 0 pulse(1.8 0 10n 60p 60p 118p 20n)

* Hold one copy sinking and one sourcing
Vsweep vsw 0 0.8
Vhi hi 0 1.8
Vlo lo 0 0
XDSA lo 0 0 vdd vdd su_up sky130_fd_sc_hd__inv_1
XDSB hi 0 0 vdd vdd su_upb sky130_fd_sc_hd__inv_1
XDSC hi 0 0 vdd vdd su_dn sky130_fd_sc_hd__inv_1
XDSD lo 0 0 vdd vdd su_dnb sky130_fd_sc_hd__inv_1
Isu 0 su_ib 16u
Rsu su_ib 0 1meg
Vmsu vsw su_vctl 0
XSU su_up su_upb su_dn su_dnb su_vctl su_ib vdd 0 charge_pump
XDTA hi 0 0 vdd vdd sd_up sky130_fd_sc_hd__inv_1
XDTB lo 0 0 vdd vdd sd_upb sky130_fd_sc_hd__inv_1
XDTC lo 0 0 vdd vdd sd_dn sky130_fd_sc_hd__inv_1
XDTD hi 0 0 vdd vdd sd_dnb sky130_fd_sc_hd__inv_1
Isd 0 sd_ib 16u
Rsd sd_ib 0 1meg
Vmsd vsw sd_vctl 0
XSD sd_up sd_upb sd_dn sd_dnb sd_vctl sd_ib vdd 0 charge_pump

* Pulse a copy preset to 0.45 V
XUA1 neg 0 0 vdd vdd up1 sky130_fd_sc_hd__inv_1
XUB1 pos 0 0 vdd vdd upb1 sky130_fd_sc_hd__inv_1
XNA1 neg 0 0 vdd vdd dn1 sky130_fd_sc_hd__inv_1
XNB1 pos 0 0 vdd vdd dnb1 sky130_fd_sc_hd__inv_1
CWU1 up1 0 4f
CWV1 upb1 0 4f
CWN1 dn1 0 4f
CWM1 dnb1 0 4f
I1 0 ib1 16u
RB1 ib1 0 1meg
XP1 up1 upb1 dn1 dnb1 cp1 ib1 vdd 0 charge_pump
VM1 cp1 vctl1 0
RZ1 vctl1 nz1 5.5k
C11 nz1 0 64p
C21 vctl1 0 3p
.ic v(vctl1)=0.45 v(nz1)=0.45

* Pulse a copy preset to 0.6 V
XUA2 neg 0 0 vdd vdd up2 sky130_fd_sc_hd__inv_1
XUB2 pos 0 0 vdd vdd upb2 sky130_fd_sc_hd__inv_1
XNA2 neg 0 0 vdd vdd dn2 sky130_fd_sc_hd__inv_1
XNB2 pos 0 0 vdd vdd dnb2 sky130_fd_sc_hd__inv_1
CWU2 up2 0 4f
CWV2 upb2 0 4f
CWN2 dn2 0 4f
CWM2 dnb2 0 4f
I2 0 ib2 16u
RB2 ib2 0 1meg
XP2 up2 upb2 dn2 dnb2 cp2 ib2 vdd 0 charge_pump
VM2 cp2 vctl2 0
RZ2 vctl2 nz2 5.5k
C12 nz2 0 64p
C22 vctl2 0 3p
.ic v(vctl2)=0.6 v(nz2)=0.6

* Pulse a copy preset to 0.75 V
XUA3 neg 0 0 vdd vdd up3 sky130_fd_sc_hd__inv_1
XUB3 pos 0 0 vdd vdd upb3 sky130_fd_sc_hd__inv_1
XNA3 neg 0 0 vdd vdd dn3 sky130_fd_sc_hd__inv_1
XNB3 pos 0 0 vdd vdd dnb3 sky130_fd_sc_hd__inv_1
CWU3 up3 0 4f
CWV3 upb3 0 4f
CWN3 dn3 0 4f
CWM3 dnb3 0 4f
I3 0 ib3 16u
RB3 ib3 0 1meg
XP3 up3 upb3 dn3 dnb3 cp3 ib3 vddq 0 charge_pump
VM3 cp3 vctl3 0
RZ3 vctl3 nz3 5.5k
C13 nz3 0 64p
C23 vctl3 0 3p
.ic v(vctl3)=0.75 v(nz3)=0.75

* Pulse a copy preset to 0.9 V
XUA4 neg 0 0 vdd vdd up4 sky130_fd_sc_hd__inv_1
XUB4 pos 0 0 vdd vdd upb4 sky130_fd_sc_hd__inv_1
XNA4 neg 0 0 vdd vdd dn4 sky130_fd_sc_hd__inv_1
XNB4 pos 0 0 vdd vdd dnb4 sky130_fd_sc_hd__inv_1
CWU4 up4 0 4f
CWV4 upb4 0 4f
CWN4 dn4 0 4f
CWM4 dnb4 0 4f
I4 0 ib4 16u
RB4 ib4 0 1meg
XP4 up4 upb4 dn4 dnb4 cp4 ib4 vdd 0 charge_pump
VM4 cp4 vctl4 0
RZ4 vctl4 nz4 5.5k
C14 nz4 0 64p
C24 vctl4 0 3p
.ic v(vctl4)=0.9 v(nz4)=0.9

* Pulse a copy preset to 1.05 V
XUA5 neg 0 0 vdd vdd up5 sky130_fd_sc_hd__inv_1
XUB5 pos 0 0 vdd vdd upb5 sky130_fd_sc_hd__inv_1
XNA5 neg 0 0 vdd vdd dn5 sky130_fd_sc_hd__inv_1
XNB5 pos 0 0 vdd vdd dnb5 sky130_fd_sc_hd__inv_1
CWU5 up5 0 4f
CWV5 upb5 0 4f
CWN5 dn5 0 4f
CWM5 dnb5 0 4f
I5 0 ib5 16u
RB5 ib5 0 1meg
XP5 up5 upb5 dn5 dnb5 cp5 ib5 vdd 0 charge_pump
VM5 cp5 vctl5 0
RZ5 vctl5 nz5 5.5k
C15 nz5 0 64p
C25 vctl5 0 3p
.ic v(vctl5)=1.05 v(nz5)=1.05

* The 4 fF wire on each driver gives up a 79 ps rise and 33 ps fall, and
* the source pulse is widened so that up is 137 ps wide at 0.9 V. A flat top of
* 117 ps stops the transient at 30 ns with a timestep error.
* R, C1 and C2 are ideal stand-ins for loop_filter.

.control
echo "charge_pump_tb: sweeping vctl from 0.4 to 1.3 V"
dc vsweep 0.4 1.3 0.01

* Find the worst mismatch
let isink = 1e6*i(vmsu)
let isource = -1e6*i(vmsd)
let mism = 100*(isource-isink)/isink
let amism = abs(mism)
let worst = vecmax(amism)
let k = 0
while k < length(amism)
  if amism[k] = worst
    let where = v(vsw)[k]
    let signed = mism[k]
  end
  let k = k + 1
end

* Report the static currents
let upmin = vecmin(isink)
let upmax = vecmax(isink)
let dnmin = vecmin(isource)
let dnmax = vecmax(isource)
echo i_up_min_ua = $&upmin
echo i_up_max_ua = $&upmax
echo i_dn_min_ua = $&dnmin
echo i_dn_max_ua = $&dnmax
echo mismatch_worst_pct = $&signed
echo mismatch_worst_vctl_v = $&where

* Keep the sink current at each preset
let icp = isink[5]
set icp_0p45 = $&icp
let icp = isink[20]
set icp_0p6 = $&icp
let icp = isink[35]
set icp_0p75 = $&icp
let icp = isink[50]
set icp_0p9 = $&icp
let icp = isink[65]
set icp_1p05 = $&icp

echo "charge_pump_tb: pulsing five copies for two cycles"
tran 2p 46n

* Drop the figures of a cut transient
let tend = time[length(time)-1]
if tend < 45.9e-9
  echo "charge_pump_tb: transient stopped early, no transient figures"
  quit 1
end

* Integrate the second cycle at each preset
meas tran qa_0p45 integ i(vm1) from=5n to=25n
meas tran qb_0p45 integ i(vm1) from=25n to=45n
meas tran vmax_0p45 max v(vctl1) from=25n to=45n
meas tran vmin_0p45 min v(vctl1) from=25n to=45n
let qfirst = 1e15*qa_0p45
let qnet = 1e15*qb_0p45
let spe = 1e3*qnet/$icp_0p45
let ripple = 1e3*(vmax_0p45-vmin_0p45)
echo net_charge_fc_0p45 = $&qnet
echo net_charge_first_cycle_fc_0p45 = $&qfirst
echo static_phase_error_ps_0p45 = $&spe
echo ripple_pp_mv_0p45 = $&ripple
meas tran qa_0p6 integ i(vm2) from=5n to=25n
meas tran qb_0p6 integ i(vm2) from=25n to=45n
meas tran vmax_0p6 max v(vctl2) from=25n to=45n
meas tran vmin_0p6 min v(vctl2) from=25n to=45n
let qfirst = 1e15*qa_0p6
let qnet = 1e15*qb_0p6
let spe = 1e3*qnet/$icp_0p6
let ripple = 1e3*(vmax_0p6-vmin_0p6)
echo net_charge_fc_0p6 = $&qnet
echo net_charge_first_cycle_fc_0p6 = $&qfirst
echo static_phase_error_ps_0p6 = $&spe
echo ripple_pp_mv_0p6 = $&ripple
meas tran qa_0p75 integ i(vm3) from=5n to=25n
meas tran qb_0p75 integ i(vm3) from=25n to=45n
meas tran vmax_0p75 max v(vctl3) from=25n to=45n
meas tran vmin_0p75 min v(vctl3) from=25n to=45n
let qfirst = 1e15*qa_0p75
let qnet = 1e15*qb_0p75
let spe = 1e3*qnet/$icp_0p75
let ripple = 1e3*(vmax_0p75-vmin_0p75)
echo net_charge_fc_0p75 = $&qnet
echo net_charge_first_cycle_fc_0p75 = $&qfirst
echo static_phase_error_ps_0p75 = $&spe
echo ripple_pp_mv_0p75 = $&ripple
meas tran qa_0p9 integ i(vm4) from=5n to=25n
meas tran qb_0p9 integ i(vm4) from=25n to=45n
meas tran vmax_0p9 max v(vctl4) from=25n to=45n
meas tran vmin_0p9 min v(vctl4) from=25n to=45n
let qfirst = 1e15*qa_0p9
let qnet = 1e15*qb_0p9
let spe = 1e3*qnet/$icp_0p9
let ripple = 1e3*(vmax_0p9-vmin_0p9)
echo net_charge_fc_0p9 = $&qnet
echo net_charge_first_cycle_fc_0p9 = $&qfirst
echo static_phase_error_ps_0p9 = $&spe
echo ripple_pp_mv_0p9 = $&ripple
meas tran qa_1p05 integ i(vm5) from=5n to=25n
meas tran qb_1p05 integ i(vm5) from=25n to=45n
meas tran vmax_1p05 max v(vctl5) from=25n to=45n
meas tran vmin_1p05 min v(vctl5) from=25n to=45n
let qfirst = 1e15*qa_1p05
let qnet = 1e15*qb_1p05
let spe = 1e3*qnet/$icp_1p05
let ripple = 1e3*(vmax_1p05-vmin_1p05)
echo net_charge_fc_1p05 = $&qnet
echo net_charge_first_cycle_fc_1p05 = $&qfirst
echo static_phase_error_ps_1p05 = $&spe
echo ripple_pp_mv_1p05 = $&ripple

* Measure power and drive edges
meas tran iq avg i(vddq) from=5n to=45n
let power = -1e6*1.8*iq
let power_total = power + 1e6*1.8*16e-6
echo power_uw = $&power
echo power_with_ibias_uw = $&power_total
meas tran trise trig v(up3) val=0.36 rise=1 targ v(up3) val=1.44 rise=1
meas tran tfall trig v(up3) val=1.44 fall=1 targ v(up3) val=0.36 fall=1
meas tran width trig v(up3) val=0.9 rise=1 targ v(up3) val=0.9 fall=1
let trise_ps = 1e12*trise
let tfall_ps = 1e12*tfall
let width_ps = 1e12*width
echo up_rise_20_80_ps = $&trise_ps
echo up_fall_80_20_ps = $&tfall_ps
echo up_width_ps = $&width_ps
echo "charge_pump_tb: done"
.endc
.end
