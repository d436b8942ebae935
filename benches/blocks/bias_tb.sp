* bias cell testbench, typical corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/bias.spice
.options method=trap
.temp 27

* Apply the supplies
vsup vdd 0 dc 1.8 pwl(0 0 20n 1.8)
vlogic vlog 0 dc 1.8 pwl(0 0 20n 1.8)

* Drive en through kit inverters
ven enraw 0 dc 1.8 pwl(0 0 100n 0 100.05n 1.8 4.5u 1.8 4.50005u 0)
xinv1 enraw 0 0 vlog vlog enbar sky130_fd_sc_hd__inv_1
xinv2 enbar 0 0 vlog vlog en sky130_fd_sc_hd__inv_1

xdut icp ibuf itr0 itr1 itr2 itr3 vmid en vdd 0 bias

* Load each trim output like a phase buffer
vmtr0 itr0 tr0d 0
xtr0 tr0d tr0d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5
vmtr1 itr1 tr1d 0
xtr1 tr1d tr1d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5
vmtr2 itr2 tr2d 0
xtr2 tr2d tr2d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5
vmtr3 itr3 tr3d 0
xtr3 tr3d tr3d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5

* Load ibias_cp like the pump
* vshift lifts the stand-in's source, which moves its drain for the compliance sweep.
vmcp icp cpd 0
xcp cpd cpd cps 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vshift cps 0 0

* Load ibias_buf like the detector
vmbuf ibuf bufd 0
xbuf bufd bufd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load vmid like the preset path
* The bottom plate is stepped by 0.3 V twice, which puts vctl 0.3 V above and
* then below vmid as a preset would at the window edges.
xrsw vmid vctl 0 sky130_fd_pr__res_high_po_1p41 l=3.135
xcf vctl cbot sky130_fd_pr__cap_mim_m3_1 w=183 l=183
vbot cbot 0 pwl(0 0 1.5u 0 1.501u 0.3 3u 0.3 3.001u 0)

* Copy the ring load for its threshold
* It has its own supply to keep it out of the power figure.
vths ths 0 1.8
vthd ths thd 0.1
vthg ths thg 0.6
xth thd thg ths ths sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
echo "bias_tb: start-up transient"
tran 0.5n 5u uic
linearize
let tstep = 0.5n

* Find the en edge
let enhigh = v(en) gt 0.9
let ten = vecmin(time * enhigh + 1 * (1 - enhigh))

* Average the settled outputs
let n1 = 4.0u / tstep
let n2 = 4.45u / tstep
let icpv = i(vmcp)
let ibufv = i(vmbuf)
let isup = -i(vsup)
let i_cp = mean(icpv[n1,n2])
let i_buf = mean(ibufv[n1,n2])
let i_trim0 = mean(i(vmtr0)[n1,n2])
let i_trim1 = mean(i(vmtr1)[n1,n2])
let i_trim2 = mean(i(vmtr2)[n1,n2])
let i_trim3 = mean(i(vmtr3)[n1,n2])
let vmid_v = mean(v(vmid)[n1,n2])
let vsg_copy = mean(v(vdd)[n1,n2] - v(xdut.vw)[n1,n2])
let vsg_load = mean(v(vdd)[n1,n2] - v(vmid)[n1,n2])
let power = mean(isup[n1,n2]) * 1.8

* Time the start-up to 1 percent
let window = time lt 1.45u
let late_cp = vecmax(time * window * (abs(icpv - i_cp) gt 0.01 * i_cp))
let late_buf = vecmax(time * window * (abs(ibufv - i_buf) gt 0.01 * i_buf))
let late_mid = vecmax(time * window * (abs(v(vmid) - vmid_v) gt 0.01 * vmid_v))
let late_ctl = vecmax(time * window * (abs(v(vctl) - vmid_v) gt 0.01 * vmid_v))
let t_start = late_cp - ten
if late_buf - ten gt t_start
  let t_start = late_buf - ten
end
if late_mid - ten gt t_start
  let t_start = late_mid - ten
end

* Time the preset steps to 1 percent
let high_win = (time gt 1.5u) * (time lt 2.95u)
let low_win = (time gt 3u) * (time lt 4.45u)
let late_high = vecmax(time * high_win * (abs(v(vctl) - vmid_v) gt 0.01 * vmid_v))
let late_low = vecmax(time * low_win * (abs(v(vctl) - vmid_v) gt 0.01 * vmid_v))
let dip_high = vecmax(v(vmid) * high_win) - vmid_v
let dip_low = vmid_v - vecmin(v(vmid) * low_win + 9 * (1 - low_win))

* Report
let i_cp_ua = i_cp * 1e6
let i_buf_ua = i_buf * 1e6
let power_uw = power * 1e6
let startup_ns = t_start * 1e9
let settle_icp_ns = (late_cp - ten) * 1e9
let settle_ibuf_ns = (late_buf - ten) * 1e9
let settle_vmid_ns = (late_mid - ten) * 1e9
let settle_vctl_ns = (late_ctl - ten) * 1e9
let preset_high_ns = (late_high - 1.5u) * 1e9
let preset_low_ns = (late_low - 3u) * 1e9
let vmid_bump_high_mv = dip_high * 1e3
let vmid_bump_low_mv = dip_low * 1e3
echo "i_cp_ua = $&i_cp_ua"
echo "i_buf_ua = $&i_buf_ua"
let i_trim_ua = vector(4)
let i_trim_ua[0] = i_trim0 * 1e6
let i_trim_ua[1] = i_trim1 * 1e6
let i_trim_ua[2] = i_trim2 * 1e6
let i_trim_ua[3] = i_trim3 * 1e6
let i_trim_min_ua = vecmin(i_trim_ua)
let i_trim_max_ua = vecmax(i_trim_ua)
echo "i_trim_min_ua = $&i_trim_min_ua"
echo "i_trim_max_ua = $&i_trim_max_ua"
echo "vmid_v = $&vmid_v"
echo "vsg_copy_v = $&vsg_copy"
echo "vsg_load_at_vmid_v = $&vsg_load"
set vsg_load_kept = "$&vsg_load"
echo "power_uw = $&power_uw"
echo "startup_ns = $&startup_ns"
echo "settle_icp_ns = $&settle_icp_ns"
echo "settle_ibuf_ns = $&settle_ibuf_ns"
echo "settle_vmid_ns = $&settle_vmid_ns"
echo "settle_vctl_ns = $&settle_vctl_ns"
echo "preset_high_settle_ns = $&preset_high_ns"
echo "preset_low_settle_ns = $&preset_low_ns"
echo "vmid_bump_high_mv = $&vmid_bump_high_mv"
echo "vmid_bump_low_mv = $&vmid_bump_low_mv"

* Flag a window that ended before settling
let startup_settled = (late_cp lt 1.44u) * (late_buf lt 1.44u) * (late_mid lt 1.44u) * (late_ctl lt 1.44u)
let preset_settled = (late_high lt 2.94u) * (late_low lt 4.44u)
echo "startup_settled = $&startup_settled"
echo "preset_settled = $&preset_settled"

echo "bias_tb: compliance sweep"
dc vshift -0.45 0.4 0.002
let inrange = (v(icp) ge 0.4) * (v(icp) le 1.2)
let icpd = i(vmcp)
let icp_lo = vecmin(icpd * inrange + 1 * (1 - inrange))
let icp_hi = vecmax(icpd * inrange)
let vd_lo = vecmin(v(icp) * inrange + 9 * (1 - inrange))
let vd_hi = vecmax(v(icp) * inrange)
let icp_min_ua = icp_lo * 1e6
let icp_max_ua = icp_hi * 1e6
echo "compliance_vd_from_v = $&vd_lo"
echo "compliance_vd_to_v = $&vd_hi"
echo "compliance_icp_min_ua = $&icp_min_ua"
echo "compliance_icp_max_ua = $&icp_max_ua"

echo "bias_tb: ring load threshold at 1 uA W/L"
dc vthg 0.45 0.8 0.002
let vsg_th = v(ths) - v(thg)
let above = abs(i(vthd)) ge 2.857u
let vth_load = vecmin(vsg_th * above + 9 * (1 - above))
let vov_at_vmid = $vsg_load_kept - vth_load
echo "vth_load_v = $&vth_load"
echo "vov_at_vmid_v = $&vov_at_vmid"

echo "bias_tb: power-down operating point"
alter ven dc = 0
op
let power_off_nw = -i(vsup) * 1.8 * 1e9
let en_off_v = v(en)
echo "en_off_v = $&en_off_v"
echo "power_off_nw = $&power_off_nw"
.endc
.end
