* Duty detector trip point in both modes

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/duty_detector.spice

.options method=trap
.temp 27

* Stimulus settings
* The skew term cancels the duty shift of the kit inverters at typical only, so the
* trip point is taken from the duty measured at the phase pin, never from the setting.
.param vsup=1.8 fphase=800e6 edge=0.07 skew=-0.0202 pival=3.141592653589793
.func thr(d) {-sin(pival*(d-0.5-skew))}

* Supplies
Vdd vdd 0 {vsup}
Vbench vddb 0 {vsup}
Ibias vddb ibias dc 10u

* Pair 0 thresholds, set by the search, and the other pairs at 50%
Vthr0 thr0 0 dc {thr(0.5)}
Vthr4 thr4 0 dc {thr(0.5)}
Vthr1 thr1 0 dc {thr(0.5)}
Vthr5 thr5 0 dc {thr(0.5)}
Vthr2 thr2 0 dc {thr(0.5)}
Vthr6 thr6 0 dc {thr(0.5)}
Vthr3 thr3 0 dc {thr(0.5)}
Vthr7 thr7 0 dc {thr(0.5)}

* Phase sources, inverted by the drivers
Bsrc0 src0 0 V={0.9*(1+tanh((v(thr0)-sin(2*pival*fphase*time))/edge))}
Bsrc1 src1 0 V={0.9*(1+tanh((v(thr1)-sin(2*pival*fphase*time-pival/4))/edge))}
Bsrc2 src2 0 V={0.9*(1+tanh((v(thr2)-sin(2*pival*fphase*time-pival/2))/edge))}
Bsrc3 src3 0 V={0.9*(1+tanh((v(thr3)-sin(2*pival*fphase*time-3*pival/4))/edge))}
Bsrc4 src4 0 V={0.9*(1+tanh((v(thr4)+sin(2*pival*fphase*time))/edge))}
Bsrc5 src5 0 V={0.9*(1+tanh((v(thr5)+sin(2*pival*fphase*time-pival/4))/edge))}
Bsrc6 src6 0 V={0.9*(1+tanh((v(thr6)+sin(2*pival*fphase*time-pival/2))/edge))}
Bsrc7 src7 0 V={0.9*(1+tanh((v(thr7)+sin(2*pival*fphase*time-3*pival/4))/edge))}

* Phase drivers and wire estimate
Xdrv0 src0 0 0 vddb vddb ph0 sky130_fd_sc_hd__inv_2
Xdrv1 src1 0 0 vddb vddb ph1 sky130_fd_sc_hd__inv_2
Xdrv2 src2 0 0 vddb vddb ph2 sky130_fd_sc_hd__inv_2
Xdrv3 src3 0 0 vddb vddb ph3 sky130_fd_sc_hd__inv_2
Xdrv4 src4 0 0 vddb vddb ph4 sky130_fd_sc_hd__inv_2
Xdrv5 src5 0 0 vddb vddb ph5 sky130_fd_sc_hd__inv_2
Xdrv6 src6 0 0 vddb vddb ph6 sky130_fd_sc_hd__inv_2
Xdrv7 src7 0 0 vddb vddb ph7 sky130_fd_sc_hd__inv_2
Cload0 ph0 0 5f
Cload1 ph1 0 5f
Cload2 ph2 0 5f
Cload3 ph3 0 5f
Cload4 ph4 0 5f
Cload5 ph5 0 5f
Cload6 ph6 0 5f
Cload7 ph7 0 5f

* Reference clock, rising at 10 ns + 20 ns * m
Vclksrc clksrc 0 PULSE({vsup} 0 10n 100p 100p 9.9n 20n)
Xclk clksrc 0 0 vddb vddb clk sky130_fd_sc_hd__inv_2

* Pair 0, enabled, mode from the search
Vmodesrc modesrc 0 dc {vsup}
Xmode modesrc 0 0 vddb vddb mode sky130_fd_sc_hd__inv_1
Xsel0 vddb 0 0 vddb vddb sel0 sky130_fd_sc_hd__inv_1
Xsel1 vddb 0 0 vddb vddb sel1 sky130_fd_sc_hd__inv_1
Xen 0 0 0 vddb vddb en sky130_fd_sc_hd__inv_1

Xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel1 sel0 mode en clk cmp ibias vdd 0 duty_detector

* Logic flip-flop on cmp
Xflop clk cmp 0 0 vddb vddb flop_q sky130_fd_sc_hd__dfxtp_1
Cwire cmp 0 5f

.ic v(xdut.filter_a1)=0.9 v(xdut.filter_a)=0.9 v(xdut.filter_b1)=0.9 v(xdut.filter_b)=0.9 v(xdut.ref_r1)=0.9 v(xdut.filter_r)=0.9

.control
set failures = 0
let pival = 3.141592653589793
let skew = -0.0202
let vsup = @vdd[dc]

* Set the schedule
* A setting changes 2 ns after a clk edge and cmp is read 2 ns after the second edge that follows.
* The first read comes 40 ns later, because the averagers start from a guess.
* Each mode takes eight decisions and then holds its last setting for 20 ns of duty measurement.
let decisions = 8
let nper = decisions + 1
let tread = vector(2*nper)
let tread[0] = 92e-9
let k = 1
while k < 2*nper
  let tread[k] = tread[k-1] + 40e-9
  if k % nper = decisions
    let tread[k] = tread[k-1] + 20e-9
  end
  let k = k + 1
end
let tstop = tread[2*nper-1] + 20e-9
let position = 0

foreach mode 0 1
  echo "trim_detector_trip: mode $mode"
  let level = vsup*(1 - $mode)
  alter vmodesrc dc = $&level

  * Search the setting of phase 0 by halving
  let duty = 0.5
  let step = 0.012
  let i = 0
  while i <= decisions
    let t0 = thr(duty)
    let t4 = thr(1 - duty)
    alter vthr0 dc = $&t0
    alter vthr4 dc = $&t4
    let tnext = tread[position]
    stop when time > $&tnext
    if position = 0
      tran 10p $&tstop 0 20p
    else
      resume
    end
    delete all
    let n = length(time)
    let high = v(cmp)[n-1] gt vsup/2
    if i < decisions
      let tns = time[n-1]*1e9
      let setting = 100*duty
      echo "decision $&i: setting $&setting%, cmp $&high at $&tns ns"
      let duty = duty - step*(2*high - 1)
      let step = step/2
    end
    let i = i + 1
    let position = position + 1
  end

  * Measure the phase duty over eight cycles of the held setting
  let tfrom = time[length(time)-1] - 12.6e-9
  let dk = -1
  let dc = -1
  foreach node ph0 ph4
    let first = -1
    let last = -1
    meas tran first when v($node)=0.9 rise=1 from=$&tfrom
    meas tran last when v($node)=0.9 rise=9 from=$&tfrom
    let good = (first gt 0) and (last gt first)
    let high_time = 0
    let cycle = 1
    while cycle < 9
      let r = -1
      let f = -1
      meas tran r when v($node)=0.9 rise=$&cycle from=$&tfrom
      meas tran f when v($node)=0.9 fall=1 from=$&r
      let good = good and (r gt 0) and (f gt r)
      let high_time = high_time + f - r
      let cycle = cycle + 1
    end
    if good
      if dk lt 0
        let dk = high_time/(last - first)
      else
        let dc = high_time/(last - first)
      end
    else
      echo "trim_detector_trip: duty of $node failed to measure"
      let failed = $failures + 1
      set failures = "$&failed"
    end
  end

  * Refer the trip point to the averaged input
  let dk_pct = 100*dk
  let dc_pct = 100*dc
  echo "trip_duty_ph0_pct_mode$mode = $&dk_pct"
  echo "trip_duty_ph4_pct_mode$mode = $&dc_pct"
  if $mode = 0
    let offset = 1000*vsup*(dk - dc)
  else
    let offset = 1000*vsup*(dk - 0.5)
  end
  echo "offset_mv_mode$mode = $&offset"
end
echo "failures = $failures"
.endc

.end
