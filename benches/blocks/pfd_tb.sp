* pfd testbench, typical corner

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/pfd.spice

.options method=trap
.temp 27

.param vsup=1.8
.param tref=20n
.param tedge=100p

* Power drivers and detectors apart
Vdrv vdrv 0 {vsup}
Vss vss 0 0
Vdd0 vdd0 0 {vsup}
Vdd1 vdd1 0 {vsup}
Vdd2 vdd2 0 {vsup}
Vdd3 vdd3 0 {vsup}
Vdd4 vdd4 0 {vsup}
Vdd5 vdd5 0 {vsup}

* Clock the inputs, inverted by the buffers
* Release en before the first edge of either clock, so the +1 ns and -1 ns cases start in the intended phase and not 19 ns apart.
Vref rin 0 pulse({vsup} 0 3n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv0 din0 0 pulse({vsup} 0 3n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv1 din1 0 pulse({vsup} 0 4n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv2 din2 0 pulse({vsup} 0 2n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv3 din3 0 pulse({vsup} 0 3.02n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv4 din4 0 pulse({vsup} 0 2.98n {tedge} {tedge} {tref/2-tedge} {tref})
Vdiv5 din5 0 pulse({vsup} 0 4n {tedge} {tedge} {tref/2-tedge} {tref})
Venin enin 0 pwl(0 {vsup} 1n {vsup} {1n+tedge} 0)

* Buffer every input with a kit inverter
* Load each buffer with 5 fF of wire so the edges at the pfd are about 80 ps, as from the reference buffer.
.subckt drive in out vdrv vss
Xinv in vss vss vdrv vdrv out sky130_fd_sc_hd__inv_2
Cwire out vss 5f
.ends drive

Xr0 rin ref0 vdrv vss drive
Xr1 rin ref1 vdrv vss drive
Xr2 rin ref2 vdrv vss drive
Xr3 rin ref3 vdrv vss drive
Xr4 rin ref4 vdrv vss drive
Xr5 rin ref5 vdrv vss drive
Xd0 din0 div0 vdrv vss drive
Xd1 din1 div1 vdrv vss drive
Xd2 din2 div2 vdrv vss drive
Xd3 din3 div3 vdrv vss drive
Xd4 din4 div4 vdrv vss drive
Xd5 din5 div5 vdrv vss drive
Xe0 enin en vdrv vss drive
Xe5 vdrv enoff vdrv vss drive

* Load outputs like pump switch gates
.subckt gate_load out vdd vss
XMn vss out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gate_load

* Run one detector per div offset (0, +1 ns, -1 ns, +20 ps, -20 ps) and one with en low
.subckt dut ref div en vdd vss up upb dn dnb
Xpfd ref div en up upb dn dnb vdd vss pfd
Xl1 up vdd vss gate_load
Xl2 upb vdd vss gate_load
Xl3 dn vdd vss gate_load
Xl4 dnb vdd vss gate_load
.ends dut

X0 ref0 div0 en vdd0 vss up0 upb0 dn0 dnb0 dut
X1 ref1 div1 en vdd1 vss up1 upb1 dn1 dnb1 dut
X2 ref2 div2 en vdd2 vss up2 upb2 dn2 dnb2 dut
X3 ref3 div3 en vdd3 vss up3 upb3 dn3 dnb3 dut
X4 ref4 div4 en vdd4 vss up4 upb4 dn4 dnb4 dut
X5 ref5 div5 enoff vdd5 vss up5 upb5 dn5 dnb5 dut

.control
set wr_singlescale
echo "pfd_tb: transient, 3 reference cycles"
tran 1p 46n 0 10p

* Check the input edges
echo "pfd_tb: measuring"
meas tran ref_r10 when v(ref0)=0.18 rise=1 td=32n
meas tran ref_r90 when v(ref0)=1.62 rise=1 td=32n
let ref_rise_ps = (ref_r90 - ref_r10) * 1e12

* Measure widths at each offset
meas tran ur0 when v(up0)=0.9 rise=1 td=32n
meas tran uf0 when v(up0)=0.9 fall=1 td=32n
meas tran dr0 when v(dn0)=0.9 rise=1 td=32n
meas tran df0 when v(dn0)=0.9 fall=1 td=32n
meas tran ur1 when v(up1)=0.9 rise=1 td=32n
meas tran uf1 when v(up1)=0.9 fall=1 td=32n
meas tran dr1 when v(dn1)=0.9 rise=1 td=32n
meas tran df1 when v(dn1)=0.9 fall=1 td=32n
meas tran ur2 when v(up2)=0.9 rise=1 td=32n
meas tran uf2 when v(up2)=0.9 fall=1 td=32n
meas tran dr2 when v(dn2)=0.9 rise=1 td=32n
meas tran df2 when v(dn2)=0.9 fall=1 td=32n
meas tran ur3 when v(up3)=0.9 rise=1 td=32n
meas tran uf3 when v(up3)=0.9 fall=1 td=32n
meas tran dr3 when v(dn3)=0.9 rise=1 td=32n
meas tran df3 when v(dn3)=0.9 fall=1 td=32n
meas tran ur4 when v(up4)=0.9 rise=1 td=32n
meas tran uf4 when v(up4)=0.9 fall=1 td=32n
meas tran dr4 when v(dn4)=0.9 rise=1 td=32n
meas tran df4 when v(dn4)=0.9 fall=1 td=32n

* Measure complement crossings at zero offset
meas tran ubf0 when v(upb0)=0.9 fall=1 td=32n
meas tran ubr0 when v(upb0)=0.9 rise=1 td=32n
meas tran dbf0 when v(dnb0)=0.9 fall=1 td=32n
meas tran dbr0 when v(dnb0)=0.9 rise=1 td=32n

* Measure clock to output delay
meas tran refx0 when v(ref0)=0.9 rise=1 td=32n

* Measure supply power
meas tran i0 avg i(Vdd0) from=25n to=45n
meas tran i1 avg i(Vdd1) from=25n to=45n

* Measure the disabled copy
meas tran up5max max v(up5) from=5n to=46n
meas tran dn5max max v(dn5) from=5n to=46n
meas tran upb5min min v(upb5) from=5n to=46n
meas tran dnb5min min v(dnb5) from=5n to=46n

let up_w_0 = (uf0 - ur0) * 1e12
let dn_w_0 = (df0 - dr0) * 1e12
let up_w_p1n = (uf1 - ur1) * 1e12
let dn_w_p1n = (df1 - dr1) * 1e12
let up_w_m1n = (uf2 - ur2) * 1e12
let dn_w_m1n = (df2 - dr2) * 1e12
let up_w_p20p = (uf3 - ur3) * 1e12
let dn_w_p20p = (df3 - dr3) * 1e12
let up_w_m20p = (uf4 - ur4) * 1e12
let dn_w_m20p = (df4 - dr4) * 1e12
let last_rise = (ur0 gt dr0) * ur0 + (ur0 le dr0) * dr0
let first_fall = (uf0 lt df0) * uf0 + (uf0 ge df0) * df0
let reset_ps = (first_fall - last_rise) * 1e12

echo
echo "pfd_tb: results (tt, 1.8 V, 27 C, widths at 0.9 V in ps)"
print ref_rise_ps
print up_w_m1n dn_w_m1n
print up_w_m20p dn_w_m20p
print up_w_0 dn_w_0
print up_w_p20p dn_w_p20p
print up_w_p1n dn_w_p1n
print reset_ps

* Check width difference against offset
let diff_m1n = up_w_m1n - dn_w_m1n
let diff_m20p = up_w_m20p - dn_w_m20p
let diff_0 = up_w_0 - dn_w_0
let diff_p20p = up_w_p20p - dn_w_p20p
let diff_p1n = up_w_p1n - dn_w_p1n
let gain_20p = (diff_p20p - diff_m20p) / 40
print diff_m1n diff_m20p diff_0 diff_p20p diff_p1n
print gain_20p

* Check skew and crossings
let skew_rise_ps = (dr0 - ur0) * 1e12
let skew_fall_ps = (df0 - uf0) * 1e12
let up_cross_rise_ps = (ubf0 - ur0) * 1e12
let up_cross_fall_ps = (ubr0 - uf0) * 1e12
let dn_cross_rise_ps = (dbf0 - dr0) * 1e12
let dn_cross_fall_ps = (dbr0 - df0) * 1e12
let ref_to_up_ps = (ur0 - refx0) * 1e12
print skew_rise_ps skew_fall_ps
print up_cross_rise_ps up_cross_fall_ps dn_cross_rise_ps dn_cross_fall_ps
print ref_to_up_ps

* Report power
let power_0_uw = -i0 * 1.8 * 1e6
let power_p1n_uw = -i1 * 1.8 * 1e6
print power_0_uw power_p1n_uw

* Report the disabled copy
print up5max dn5max upb5min dnb5min
echo "pfd_tb: done"
.endc

.end
