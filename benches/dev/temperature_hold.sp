* EGGTAP band hold from -40 C to 125 C

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/ring.spice
.include ../../spice/replica_bias.spice
.include ../../spice/bias.spice
.options method=trap noinit
.temp 27

vdd vdd 0 1.8

* control and band inputs through 1 kOhm
vc vcs 0 0.75
rc vcs vctl 1k
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
rb0 b0s band0 1k
rb1 b1s band1 1k
rb2 b2s band2 1k

xbias icp ibuf vmid vdd vdd 0 bias
xrep vctl vbn vdd 0 replica_bias
xosc vctl vbn band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring

* pump and detector bias stand-ins
vmcp icp cpd 0
xcp cpd cpd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop filter resistor copy
vr rtop 0 0.1
xr rtop 0 0 sky130_fd_pr__res_high_po_1p41 l=22.675

* ring load copy for its threshold
* A high-gain source sets the gate so that the copy sinks 1 uA W/L at 0.1 V
* drain bias. This finds the threshold in the operating point, because a dc
* sweep of the whole deck took minutes.
ith thd 0 2.857u
vthr vdd thr 0.1
eth thg 0 thd thr 1e4
xth thd thg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase buffer input stand-ins
.subckt phase_load in vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cl out vss 10f
.ends phase_load
xl0 ph0 vdd 0 phase_load
xl1 ph1 vdd 0 phase_load
xl2 ph2 vdd 0 phase_load
xl3 ph3 vdd 0 phase_load
xl4 ph4 vdd 0 phase_load
xl5 ph5 vdd 0 phase_load
xl6 ph6 vdd 0 phase_load
xl7 ph7 vdd 0 phase_load

* kick the ring in its own mode
.ic v(xosc.n0)=1.6 v(xosc.n1)=1.51 v(xosc.n2)=1.3 v(xosc.n3)=1.09
+ v(xosc.n4)=1.0 v(xosc.n5)=1.09 v(xosc.n6)=1.3 v(xosc.n7)=1.51

.control
set noaskquit
set failed = 0
setplot const

let temps = vector(2)
let temps[0] = -40
let temps[1] = 125
let vmid_t = vector(2)
let icp_t = vector(2)
let r_t = vector(2)
let vt_t = vector(2)
let band_t = vector(2)
let fvmid_t = vector(2)
let fgrid = vector(16) * 0 - 1

* take the filter resistor at 27 C as reference
echo "op at 27 C"
op
let rnow = 0.1 / -i(vr)
set pl = $curplot
setplot const
let r27 = {$pl}.rnow
destroy $pl

let ti = 0
while ti lt 2
  let tc = temps[ti]
  option temp=$&tc

  * read vmid, I_cp and R
  echo "op at $&tc C"
  op
  let vm = v(vmid)
  let ic = i(vmcp)
  let rnow = 0.1 / -i(vr)
  let vt = v(vdd) - v(thg)
  set pl = $curplot
  setplot const
  let vmid_t[ti] = {$pl}.vm
  let icp_t[ti] = {$pl}.ic
  let r_t[ti] = {$pl}.rnow
  let vt_t[ti] = {$pl}.vt
  destroy $pl

  * step the band up from 0 at vmid until f drops below 800 MHz
  echo "band search at $&tc C"
  let vset = vmid_t[ti]
  alter vc dc = $&vset
  let b = 0
  let pick = -1
  let fpick = -1
  let fprev = 1e9
  while b lt 8 and pick lt 0
    let bits = b
    let lv = 1.8 * (bits - 2 * floor(bits / 2))
    alter vb0 dc = $&lv
    let bits = floor(bits / 2)
    let lv = 1.8 * (bits - 2 * floor(bits / 2))
    alter vb1 dc = $&lv
    let lv = 1.8 * floor(bits / 2)
    alter vb2 dc = $&lv
    tran 10p 16n 0 10p
    let per = -1
    meas tran per trig v(ph0) val=0.9 rise=1 td=5n targ v(ph0) val=0.9 rise=4 td=5n
    let fm = -1
    if per gt 0
      let fm = 3e-6 / per
    end
    set pl = $curplot
    setplot const
    let fnow = {$pl}.fm
    destroy $pl
    if fnow lt 0
      set failed = 1
    end
    echo "band $&b f_mhz = $&fnow"
    let gi = 8 * ti + b
    let fgrid[gi] = fnow
    if fnow lt 800
      let over = fprev - 800
      let under = 800 - fnow
      if over lt under
        let pick = b - 1
        let fpick = fprev
      else
        let pick = b
        let fpick = fnow
      end
    end
    let fprev = fnow
    let b = b + 1
  end
  if pick lt 0
    let pick = 7
    let fpick = fprev
  end
  let band_t[ti] = pick
  let fvmid_t[ti] = fpick
  let ti = ti + 1
end

* lock points: each picked band at both temperatures
let cband = vector(4)
let ctemp = vector(4)
let cvctl = vector(4)
let ckvco = vector(4)
let cband[0] = band_t[0]
let cband[1] = band_t[0]
let cband[2] = band_t[1]
let cband[3] = band_t[1]
let ctemp[0] = 0
let ctemp[1] = 1
let ctemp[2] = 1
let ctemp[3] = 0

let c = 0
while c lt 4
  let ti = ctemp[c]
  let tc = temps[ti]
  let cb = cband[c]
  let same = -1
  let k = 0
  while k lt c
    if cband[k] eq cb and ctemp[k] eq ti
      let same = k
    end
    let k = k + 1
  end

  if same ge 0
    let cvctl[c] = cvctl[same]
    let ckvco[c] = ckvco[same]
  else
    echo "lock point: band $&cb at $&tc C"
    option temp=$&tc
    let bits = cb
    let lv = 1.8 * (bits - 2 * floor(bits / 2))
    alter vb0 dc = $&lv
    let bits = floor(bits / 2)
    let lv = 1.8 * (bits - 2 * floor(bits / 2))
    alter vb1 dc = $&lv
    let lv = 1.8 * floor(bits / 2)
    alter vb2 dc = $&lv

    * Step vctl by secant from vmid. The first step assumes 1.4 GHz/V and
    * stops at 0.1 and 1.6 V, because a point outside the window is expected.
    let v0 = vmid_t[ti]
    let f0 = fgrid[8 * ti + cb]
    if f0 lt 0
      alter vc dc = $&v0
      tran 10p 16n 0 10p
      let per = -1
      meas tran per trig v(ph0) val=0.9 rise=1 td=5n targ v(ph0) val=0.9 rise=4 td=5n
      let fm = -1
      if per gt 0
        let fm = 3e-6 / per
      end
      set pl = $curplot
      setplot const
      let f0 = {$pl}.fm
      destroy $pl
      echo "vctl $&v0 f_mhz = $&f0"
    end
    let v1 = v0 + (f0 - 800) / 1400
    let f1 = -1
    let it = 0
    let miss = 1e9
    while it lt 8 and miss gt 0.5
      if v1 lt 0.1
        let v1 = 0.1
      end
      if v1 gt 1.6
        let v1 = 1.6
      end
      alter vc dc = $&v1
      tran 10p 16n 0 10p
      let per = -1
      meas tran per trig v(ph0) val=0.9 rise=1 td=5n targ v(ph0) val=0.9 rise=4 td=5n
      let fm = -1
      if per gt 0
        let fm = 3e-6 / per
      end
      set pl = $curplot
      setplot const
      let f1 = {$pl}.fm
      destroy $pl
      echo "vctl $&v1 f_mhz = $&f1"
      let miss = abs(f1 - 800)
      if f1 lt 0
        let miss = 1e9
      end
      if miss gt 0.5
        let v2 = v1 - (f1 - 800) * (v1 - v0) / (f1 - f0)
        let v0 = v1
        let f0 = f1
        let v1 = v2
      end
      let it = it + 1
    end
    if miss gt 0.5
      echo "no 800 MHz point found"
      set failed = 1
    end
    let cvctl[c] = v1

    * take K_vco 25 mV either side
    let fpair = vector(2)
    let j = 0
    while j lt 2
      let vk = cvctl[c] - 0.025 + 0.05 * j
      alter vc dc = $&vk
      tran 10p 16n 0 10p
      let per = -1
      meas tran per trig v(ph0) val=0.9 rise=1 td=5n targ v(ph0) val=0.9 rise=4 td=5n
      let fm = -1
      if per gt 0
        let fm = 3e-6 / per
      else
        set failed = 1
      end
      set pl = $curplot
      setplot const
      let fpair[j] = {$pl}.fm
      destroy $pl
      let fk = fpair[j]
      echo "vctl $&vk f_mhz = $&fk"
      let j = j + 1
    end
    let ckvco[c] = (fpair[1] - fpair[0]) / 0.05 / 1000
  end
  let c = c + 1
end

* derive window, overdrive and f_c
* Clip the window to 0.4 to 1.3 V before the check. The raw vmid - 0.3 V is
* printed apart because it can fall below 0.4 V when cold.
let wlo_raw = vmid_t - 0.3
let whi_raw = vmid_t + 0.3
let wlo = wlo_raw
let whi = whi_raw
let ti = 0
while ti lt 2
  if wlo[ti] lt 0.4
    let wlo[ti] = 0.4
  end
  if whi[ti] gt 1.3
    let whi[ti] = 1.3
  end
  let ti = ti + 1
end
let vov_mid = 1.8 - vmid_t - vt_t
let rfilt = 5500 * r_t / r27
let icpr = icp_t * rfilt

let cmargin = vector(4)
let cvov = vector(4)
let cfc = vector(4)
let c = 0
while c lt 4
  let ti = ctemp[c]
  let below = cvctl[c] - wlo[ti]
  let above = whi[ti] - cvctl[c]
  let cmargin[c] = below
  if above lt below
    let cmargin[c] = above
  end
  let cvov[c] = 1.8 - cvctl[c] - vt_t[ti]
  let cfc[c] = icpr[ti] * abs(ckvco[c]) * 1e9 / (2 * pi * 16) / 1e6
  let c = c + 1
end
let cin = cmargin ge 0

* The gain ratio is |K_vco| over f / V_ov at 800 MHz, which is 1 for a ring
* whose f follows mobility times overdrive.
let cratio = abs(ckvco) * cvov / 0.8
let cbw_low = 1.55 * cfc
let cbw_high = 1.75 * cfc

* report each temperature
let x = r27 / 1000
echo "r_27c_kohm = $&x"
let x = vmid_t[0]
echo "cold_vmid_v = $&x"
let x = wlo_raw[0]
echo "cold_window_low_raw_v = $&x"
let x = wlo[0]
echo "cold_window_low_v = $&x"
let x = whi[0]
echo "cold_window_high_v = $&x"
let x = vt_t[0]
echo "cold_load_vt_v = $&x"
let x = vov_mid[0]
echo "cold_vov_at_vmid_v = $&x"
let x = 1e6 * icp_t[0]
echo "cold_icp_ua = $&x"
let x = rfilt[0] / 1000
echo "cold_r_kohm = $&x"
let x = icpr[0]
echo "cold_icp_r_v = $&x"
let x = band_t[0]
echo "cold_search_band = $&x"
let x = fvmid_t[0]
echo "cold_search_f_at_vmid_mhz = $&x"

let x = vmid_t[1]
echo "hot_vmid_v = $&x"
let x = wlo_raw[1]
echo "hot_window_low_raw_v = $&x"
let x = wlo[1]
echo "hot_window_low_v = $&x"
let x = whi[1]
echo "hot_window_high_v = $&x"
let x = vt_t[1]
echo "hot_load_vt_v = $&x"
let x = vov_mid[1]
echo "hot_vov_at_vmid_v = $&x"
let x = 1e6 * icp_t[1]
echo "hot_icp_ua = $&x"
let x = rfilt[1] / 1000
echo "hot_r_kohm = $&x"
let x = icpr[1]
echo "hot_icp_r_v = $&x"
let x = band_t[1]
echo "hot_search_band = $&x"
let x = fvmid_t[1]
echo "hot_search_f_at_vmid_mhz = $&x"

* report heating, band from -40 C held at 125 C
let x = cband[1]
echo "heat_band = $&x"
let x = cvctl[0]
echo "heat_start_vctl_v = $&x"
let x = ckvco[0]
echo "heat_start_kvco_ghz_per_v = $&x"
let x = cfc[0]
echo "heat_start_fc_mhz = $&x"
let x = cratio[0]
echo "heat_start_gain_ratio = $&x"
let x = cvctl[1]
echo "heat_end_vctl_v = $&x"
let x = cin[1]
echo "heat_end_in_window = $&x"
let x = cmargin[1]
echo "heat_end_window_margin_v = $&x"
let x = cvov[1]
echo "heat_end_vov_v = $&x"
let x = ckvco[1]
echo "heat_end_kvco_ghz_per_v = $&x"
let x = cfc[1]
echo "heat_end_fc_mhz = $&x"
let x = cbw_low[1]
echo "heat_end_bw_low_mhz = $&x"
let x = cbw_high[1]
echo "heat_end_bw_high_mhz = $&x"
let x = cratio[1]
echo "heat_end_gain_ratio = $&x"
let x = cband[2]
echo "heat_search_band = $&x"
let x = cvctl[2]
echo "heat_search_vctl_v = $&x"
let x = ckvco[2]
echo "heat_search_kvco_ghz_per_v = $&x"
let x = cfc[2]
echo "heat_search_fc_mhz = $&x"
let x = cmargin[2]
echo "heat_search_window_margin_v = $&x"
let x = cbw_low[2]
echo "heat_search_bw_low_mhz = $&x"
let x = cbw_high[2]
echo "heat_search_bw_high_mhz = $&x"

* report cooling, band from 125 C held at -40 C
let x = cband[3]
echo "cool_band = $&x"
let x = cvctl[2]
echo "cool_start_vctl_v = $&x"
let x = ckvco[2]
echo "cool_start_kvco_ghz_per_v = $&x"
let x = cfc[2]
echo "cool_start_fc_mhz = $&x"
let x = cratio[2]
echo "cool_start_gain_ratio = $&x"
let x = cvctl[3]
echo "cool_end_vctl_v = $&x"
let x = cin[3]
echo "cool_end_in_window = $&x"
let x = cmargin[3]
echo "cool_end_window_margin_v = $&x"
let x = cvov[3]
echo "cool_end_vov_v = $&x"
let x = ckvco[3]
echo "cool_end_kvco_ghz_per_v = $&x"
let x = cfc[3]
echo "cool_end_fc_mhz = $&x"
let x = cbw_low[3]
echo "cool_end_bw_low_mhz = $&x"
let x = cbw_high[3]
echo "cool_end_bw_high_mhz = $&x"
let x = cratio[3]
echo "cool_end_gain_ratio = $&x"
let x = cband[0]
echo "cool_search_band = $&x"
let x = cvctl[0]
echo "cool_search_vctl_v = $&x"
let x = ckvco[0]
echo "cool_search_kvco_ghz_per_v = $&x"
let x = cfc[0]
echo "cool_search_fc_mhz = $&x"
let x = cmargin[0]
echo "cool_search_window_margin_v = $&x"
let x = cbw_low[0]
echo "cool_search_bw_low_mhz = $&x"
let x = cbw_high[0]
echo "cool_search_bw_high_mhz = $&x"

echo "any_run_failed = $failed"
.endc

.end
