* EGGTAP oscillator testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/ring.spice
.include ../../spice/replica_bias.spice
.options method=trap
.temp 27

* supplies, split to measure each block
vddr vddr 0 1.8
vddb vddb 0 1.8
vddl vddl 0 1.8

* control and band inputs through 1 kOhm
vc vcs 0 0.75 ac 1
rc vcs vctl 1k
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
rb0 b0s band0 1k
rb1 b1s band1 1k
rb2 b2s band2 1k

xrep vctl vbn vddb 0 replica_bias
xosc vctl vbn band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr 0 ring

* phase buffer input stand-ins
* Each phase sees the first inverter of its phase buffer. The full chip load is in benches/dev/ring_phases.py.
.subckt phase_load in vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMn out in vss vss sky130_fd_pr__nfet_01v8 w=0.615 l=0.15 ad=0.1783 as=0.1783 pd=1.81 ps=1.81
Cl out vss 10f
.ends phase_load
xl0 ph0 vddl 0 phase_load
xl1 ph1 vddl 0 phase_load
xl2 ph2 vddl 0 phase_load
xl3 ph3 vddl 0 phase_load
xl4 ph4 vddl 0 phase_load
xl5 ph5 vddl 0 phase_load
xl6 ph6 vddl 0 phase_load
xl7 ph7 vddl 0 phase_load

* kick the ring in its own mode
* Spread the kick over all eight nodes as one snapshot of the oscillation. A kick
* on one pair alone leaves that pair's floating band plates at another level,
* which skews its phases by over 1 ps for longer than the run.
.ic v(xosc.n0)=1.6 v(xosc.n1)=1.51 v(xosc.n2)=1.3 v(xosc.n3)=1.09
+ v(xosc.n4)=1.0 v(xosc.n5)=1.09 v(xosc.n6)=1.3 v(xosc.n7)=1.51

.control
set noaskquit
option klu
setplot const
let fgrid = vector(40)
let vgrid = vector(5)
let vgrid[0] = 0.45
let vgrid[1] = 0.6
let vgrid[2] = 0.75
let vgrid[3] = 0.9
let vgrid[4] = 1.05
let idx = 0
set failed = 0

* check the replica against vctl
echo "replica bias: dc sweep of vctl"
dc vc 0.4 1.3 0.05
let swing_error = v(xrep.rep) - v(vctl)
let swing_error_max_mv = 1000 * vecmax(abs(swing_error))
let vbn_min = vecmin(v(vbn))
echo "replica_swing_error_max_mv = $&swing_error_max_mv"
echo "vbn_min_v = $&vbn_min"
setplot const

* check the replica loop response
echo "replica bias: small-signal response from vctl to the replica output"
op
ac dec 20 1e5 1e10
let gain_db = vdb(xrep.rep) - vdb(vctl)
let peaking_db = vecmax(gain_db)
meas ac replica_bw_hz when gain_db=-3 fall=1
echo "replica_peaking_db = $&peaking_db"
setplot const

* sweep every band across the control window
echo "tuning: 8 bands, 5 control voltages"
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let lv = $b2 * 1.8
      alter vb2 dc = $&lv
      let lv = $b1 * 1.8
      alter vb1 dc = $&lv
      let lv = $b0 * 1.8
      alter vb0 dc = $&lv
      foreach vv 0.45 0.6 0.75 0.9 1.05
        alter vc dc = $vv
        set tstop = 12n
        if $vv > 0.5
          set tstop = 13n
        end
        if $vv > 0.7
          set tstop = 15n
        end
        if $vv > 0.85
          set tstop = 19n
        end
        if $vv > 1
          set tstop = 25n
        end
        tran 10p $tstop 0 10p
        let per = -1
        meas tran per trig v(ph0) val=0.9 rise=1 td=5n targ v(ph0) val=0.9 rise=4 td=5n
        let fm = -1
        if per > 0
          let fm = 3e-6 / per
        else
          set failed = 1
        end
        set pl = $curplot
        setplot const
        let fgrid[idx] = {$pl}.fm
        let band = 4 * $b2 + 2 * $b1 + $b0
        let fnow = fgrid[idx]
        echo "band $&band vctl $vv f_mhz = $&fnow"
        let idx = idx + 1
        destroy $pl
      end
    end
  end
end

* coverage and overlap
let cover_low_mhz = fgrid[39]
let cover_high_mhz = fgrid[0]
echo "cover_low_mhz = $&cover_low_mhz"
echo "cover_high_mhz = $&cover_high_mhz"
let overlap_min_pct = 1000
let b = 0
while b < 7
  let slow_top = fgrid[5 * (b + 1)]
  let fast_bottom = fgrid[5 * b + 4]
  let ov = 100 * (slow_top - fast_bottom) / fast_bottom
  echo "band_overlap_pct_$&b = $&ov"
  if ov < overlap_min_pct
    let overlap_min_pct = ov
  end
  let b = b + 1
end
echo "band_overlap_min_pct = $&overlap_min_pct"

* band and control voltage for 800 MHz
let best = 1e9
let band800 = 0
let vctl800 = 0.75
let b = 0
while b < 8
  let k = 0
  while k < 4
    let fa = fgrid[5 * b + k]
    let fb = fgrid[5 * b + k + 1]
    if fa >= 800
      if fb < 800
        let vx = vgrid[k] + (fa - 800) / (fa - fb) * 0.15
        if abs(vx - 0.75) < best
          let best = abs(vx - 0.75)
          let band800 = b
          let vctl800 = vx
        end
      end
    end
    let k = k + 1
  end
  let b = b + 1
end
echo "band_800 = $&band800"
echo "vctl_800_first_estimate = $&vctl800"

let bits = band800
let bit0 = bits - 2 * floor(bits / 2)
let bits = floor(bits / 2)
let bit1 = bits - 2 * floor(bits / 2)
let bit2 = floor(bits / 2)
let lv = bit0 * 1.8
alter vb0 dc = $&lv
let lv = bit1 * 1.8
alter vb1 dc = $&lv
let lv = bit2 * 1.8
alter vb2 dc = $&lv

* gain around 800 MHz
echo "gain: two points 25 mV either side"
let fpair = vector(2)
let j = 0
while j < 2
  let vk = vctl800 - 0.025 + 0.05 * j
  alter vc dc = $&vk
  tran 10p 14n 0 10p
  let per = -1
  meas tran per trig v(ph0) val=0.9 rise=1 td=5n targ v(ph0) val=0.9 rise=6 td=5n
  let fm = -1
  if per > 0
    let fm = 5e-6 / per
  else
    set failed = 1
  end
  set pl = $curplot
  setplot const
  let fpair[j] = {$pl}.fm
  destroy $pl
  let j = j + 1
end
let kvco_ghz_per_v = (fpair[1] - fpair[0]) / 0.05 / 1000
echo "kvco_ghz_per_v = $&kvco_ghz_per_v"

* refine the 800 MHz point from the local gain
let vctl800 = vctl800 + (fpair[0] + fpair[1] - 1600) / 2 / (kvco_ghz_per_v * -1000)
echo "vctl_800 = $&vctl800"

* phase intervals and supply current at 800 MHz
echo "phases: one run at the 800 MHz point"
alter vc dc = $&vctl800
tran 5p 22n 0 5p
let t0 = -1
let t8 = -1
let t11 = -1
meas tran t0 when v(ph0)=0.9 rise=1 td=16n
meas tran t1 when v(ph1)=0.9 rise=1 td=$&t0
meas tran t2 when v(ph2)=0.9 rise=1 td=$&t1
meas tran t3 when v(ph3)=0.9 rise=1 td=$&t2
meas tran t4 when v(ph4)=0.9 rise=1 td=$&t3
meas tran t5 when v(ph5)=0.9 rise=1 td=$&t4
meas tran t6 when v(ph6)=0.9 rise=1 td=$&t5
meas tran t7 when v(ph7)=0.9 rise=1 td=$&t6
meas tran t8 when v(ph0)=0.9 rise=1 td=$&t7
meas tran t11 when v(ph0)=0.9 rise=4 td=16n
let tf = -1
meas tran tf when v(ph0)=0.9 fall=1 td=$&t0
if t0 > 0 and t8 > t0 and t11 > t8 and tf > t0
  let f800 = 1e-6 / (t8 - t0)
  echo "f_mhz = $&f800"
  let tr = vector(9)
  let tr[0] = t0
  let tr[1] = t1
  let tr[2] = t2
  let tr[3] = t3
  let tr[4] = t4
  let tr[5] = t5
  let tr[6] = t6
  let tr[7] = t7
  let tr[8] = t8
  let k = 0
  let spread_max = 0
  let spread_min = 1
  while k < 8
    let gap = 1e12 * (tr[k + 1] - tr[k])
    echo "interval_ps_$&k = $&gap"
    if gap > spread_max
      let spread_max = gap
    end
    if gap < spread_min * 1e12
      let spread_min = gap / 1e12
    end
    let k = k + 1
  end
  let spread = spread_max - spread_min * 1e12
  echo "interval_spread_ps = $&spread"
  let duty = 100 * (tf - t0) / (t8 - t0)
  echo "duty_ph0_pct = $&duty"
  meas tran iring avg i(vddr) from=$&t8 to=$&t11
  meas tran irep avg i(vddb) from=$&t8 to=$&t11
  let ring_ma = -1000 * iring
  let replica_ma = -1000 * irep
  echo "ring_supply_ma = $&ring_ma"
  echo "replica_supply_ma = $&replica_ma"
else
  echo "phase run failed"
  set failed = 1
end
setplot const
destroy all

* top frequency for the divider
echo "top frequency: band 0, vctl 0.4 V"
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vc dc = 0.4
tran 10p 10n 0 10p
let per = -1
meas tran per trig v(ph0) val=0.9 rise=1 td=5n targ v(ph0) val=0.9 rise=6 td=5n
if per > 0
  let fmax = 5e-6 / per
  echo "f_max_mhz = $&fmax"
else
  echo "top frequency run failed"
  set failed = 1
end
setplot const

* start vbn from 0 V
echo "start-up: every node from 0 V, band 7, vctl 1.05 V"
alter vb0 dc = 1.8
alter vb1 dc = 1.8
alter vb2 dc = 1.8
alter vc dc = 1.05
op
let vbn_op = v(vbn)
set pl = $curplot
setplot const
let vbn_dc = {$pl}.vbn_op
* The sequencer waits 256 reference cycles before the band search, so vbn is judged at 300 ns.
tran 20p 300n 0 20p uic
let vbn_early = -1
let vbn_end = -1
meas tran vbn_early avg v(vbn) from=90n to=100n
meas tran vbn_end avg v(vbn) from=290n to=300n
let vbn_early_mv = 1000 * (vbn_early - const.vbn_dc)
let vbn_error_mv = 1000 * (vbn_end - const.vbn_dc)
echo "startup_vbn_error_100ns_mv = $&vbn_early_mv"
echo "startup_vbn_error_mv = $&vbn_error_mv"
if abs(vbn_error_mv) > 10
  set failed = 1
end
setplot const
echo "any_run_failed = $failed"
.endc

.end
