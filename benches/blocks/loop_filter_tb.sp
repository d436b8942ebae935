* loop_filter testbench, typical corner

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/loop_filter.spice

.options method=trap
.temp 27

.param vsup=1.8
.param vref_mid=0.75

* Power the filters
Vdd vdd 0 {vsup}
Vss vss 0 0

* Drive vmid like the bias buffer, 0.75 V behind 200 ohm
Vmid vmid_src 0 {vref_mid}
Rmid vmid_src vmid 200

* Drive preset from kit inverters
Vpre_open pre_open_in 0 {vsup}
Xpre_open pre_open_in vss vss vdd vdd preset_open sky130_fd_sc_hd__inv_2
Vpre_step pre_step_in 0 pwl(0 {vsup} 20n {vsup} 20.1n 0 3.5u 0 3.5001u {vsup})
Xpre_step pre_step_in vss vss vdd vdd preset_step sky130_fd_sc_hd__inv_2

* Drive one filter with a unit AC current
* Hold the dc level of vctl at vmid through 1 GOhm, far above the filter impedance at 1 kHz.
Xac vctl_ac vmid preset_open vdd vss loop_filter
Iac 0 vctl_ac dc 0 ac 1
Rac_dc vctl_ac vmid 1g

* Hold vctl at the window ends for leakage
Vlk_lo vctl_lo 0 0.45
Xlk_lo vctl_lo vmid preset_open vdd vss loop_filter
Vlk_hi vctl_hi 0 1.05
Xlk_hi vctl_hi vmid preset_open vdd vss loop_filter

* Draw 10 uA through the closed switch
Vmid_on vmid_on 0 {vref_mid}
Ion vctl_on 0 10u
Xon vctl_on vmid_on vdd vdd vss loop_filter

* Preset vctl from 0 V
Xstep vctl_step vmid preset_step vdd vss loop_filter
.ic v(vctl_step)=0 v(xstep.rz)=0

.control
echo "loop_filter_tb: operating point"
op
let leak_lo_pa = i(Vlk_lo) * 1e12
let leak_hi_pa = i(Vlk_hi) * 1e12
let ron_ohm = (v(vmid_on) - v(vctl_on)) / 10e-6
echo "loop_filter_tb: switch"
print ron_ohm leak_lo_pa leak_hi_pa

echo "loop_filter_tb: ac impedance"
ac dec 50 1k 1g
meas ac zr_lo find vr(vctl_ac) at=1e3
meas ac zi_lo find vi(vctl_ac) at=1e3
meas ac zr_mid find vr(vctl_ac) at=1e6
meas ac zi_mid find vi(vctl_ac) at=1e6
meas ac zr_hi find vr(vctl_ac) at=1e8
meas ac zi_hi find vi(vctl_ac) at=1e8

* Fit C1 + C2 at 1 kHz and C2 at 100 MHz
let w_lo = 2 * pi * 1e3
let w_mid = 2 * pi * 1e6
let w_hi = 2 * pi * 1e8
let c_total = (-zi_lo / (zr_lo^2 + zi_lo^2)) / w_lo
let c2_fit = (-zi_hi / (zr_hi^2 + zi_hi^2)) / w_hi

* Fit R and C1 from the branch left at 1 MHz
let yr = zr_mid / (zr_mid^2 + zi_mid^2)
let yi = -zi_mid / (zr_mid^2 + zi_mid^2) - w_mid * c2_fit
let r_fit = yr / (yr^2 + yi^2)
let c1_fit = 1 / (w_mid * yi / (yr^2 + yi^2))
let fz_mhz = 1 / (2 * pi * r_fit * c1_fit) / 1e6
let fp_mhz = (c1_fit + c2_fit) / (2 * pi * r_fit * c1_fit * c2_fit) / 1e6
let r_kohm = r_fit / 1e3
let c1_pf = c1_fit * 1e12
let c2_pf = c2_fit * 1e12
let c_total_pf = c_total * 1e12
print r_kohm c1_pf c2_pf c_total_pf fz_mhz fp_mhz

echo "loop_filter_tb: preset transient"
tran 1n 4u 0 1n
meas tran t_rise when v(preset_step)=0.9 rise=1
meas tran t_open when v(preset_step)=0.9 fall=1
meas tran t_10mv when v(vctl_step)=0.74 rise=1
meas tran t_1mv when v(vctl_step)=0.749 rise=1
meas tran v_closed find v(vctl_step) at=3.49u
meas tran v_step_early find v(vctl_step) at=3.502u
meas tran v_open find v(vctl_step) at=3.9u
meas tran vz_closed find v(xstep.rz) at=3.49u
meas tran vz_open find v(xstep.rz) at=3.9u
let settle_10mv_ns = (t_10mv - t_rise) * 1e9
let settle_1mv_ns = (t_1mv - t_rise) * 1e9
let vctl_closed_error_mv = (v_closed - 0.75) * 1e3
let open_step_mv = (v_open - v_closed) * 1e3
let open_early_mv = (v_step_early - v_closed) * 1e3
* Count the charge on both capacitors, because C1 still lags vctl when the switch opens
let injected_fc = ((v_open - v_closed) * ac1.c2_fit + (vz_open - vz_closed) * ac1.c1_fit) * 1e15
print settle_10mv_ns settle_1mv_ns vctl_closed_error_mv
print open_early_mv open_step_mv injected_fc
echo "loop_filter_tb: done"
.endc

.end
