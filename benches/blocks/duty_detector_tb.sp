* Duty detector testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/duty_detector.spice

.options method=trap
.temp 27

* Stimulus settings
* The skew term cancels the duty shift of the kit inverters that drive the phases.
.param vsup=1.8 fphase=800e6 edge=0.07 skew=-0.0202 pival=3.141592653589793
.func thr(d) {-sin(pival*(d-0.5-skew))}

* Supplies
Vdd vdd 0 {vsup}
Vbench vddb 0 {vsup}
Ibias vddb ibias dc 10u

* Phase thresholds, pair k sets phase k to d and phase k+4 to 1-d
* Segments 10 and 11 compare phase 0 alone with the reference (mode 1). They step by 2%,
* because the averaged level of these drivers' edges sits about 1.3% of duty below that
* of an exact 50% phase from a phase buffer.
Vthr0 thr0 0 PWL(0 {thr(0.52)} 71n {thr(0.52)} 71.1n {thr(0.497)} 131n {thr(0.497)} 131.1n {thr(0.503)} 191n {thr(0.503)}
+ 191.1n {thr(0.48)} 251n {thr(0.48)} 251.1n {thr(0.503)} 311n {thr(0.503)} 311.1n {thr(0.5)} 611n {thr(0.5)}
+ 611.1n {thr(0.52)} 671n {thr(0.52)} 671.1n {thr(0.48)})
Vthr4 thr4 0 PWL(0 {thr(0.48)} 71n {thr(0.48)} 71.1n {thr(0.503)} 131n {thr(0.503)} 131.1n {thr(0.497)} 191n {thr(0.497)}
+ 191.1n {thr(0.52)} 251n {thr(0.52)} 251.1n {thr(0.497)} 311n {thr(0.497)} 311.1n {thr(0.5)})
Vthr1 thr1 0 PWL(0 {thr(0.5)} 311n {thr(0.5)} 311.1n {thr(0.497)} 371n {thr(0.497)} 371.1n {thr(0.5)} 551n {thr(0.5)}
+ 551.1n {thr(0.48)})
Vthr5 thr5 0 PWL(0 {thr(0.5)} 311n {thr(0.5)} 311.1n {thr(0.503)} 371n {thr(0.503)} 371.1n {thr(0.5)} 551n {thr(0.5)}
+ 551.1n {thr(0.52)})
Vthr2 thr2 0 PWL(0 {thr(0.5)} 371n {thr(0.5)} 371.1n {thr(0.52)} 431n {thr(0.52)} 431.1n {thr(0.5)})
Vthr6 thr6 0 PWL(0 {thr(0.5)} 371n {thr(0.5)} 371.1n {thr(0.48)} 431n {thr(0.48)} 431.1n {thr(0.5)})
Vthr3 thr3 0 PWL(0 {thr(0.5)} 431n {thr(0.5)} 431.1n {thr(0.497)} 491n {thr(0.497)} 491.1n {thr(0.503)} 551n {thr(0.503)}
+ 551.1n {thr(0.5)})
Vthr7 thr7 0 PWL(0 {thr(0.5)} 431n {thr(0.5)} 431.1n {thr(0.503)} 491n {thr(0.503)} 491.1n {thr(0.497)} 551n {thr(0.497)}
+ 551.1n {thr(0.5)})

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
Xdrv0 src0 0 0 vddb vddb drive0 sky130_fd_sc_hd__inv_2
Xdrv1 src1 0 0 vddb vddb drive1 sky130_fd_sc_hd__inv_2
Xdrv2 src2 0 0 vddb vddb drive2 sky130_fd_sc_hd__inv_2
Xdrv3 src3 0 0 vddb vddb drive3 sky130_fd_sc_hd__inv_2
Xdrv4 src4 0 0 vddb vddb drive4 sky130_fd_sc_hd__inv_2
Xdrv5 src5 0 0 vddb vddb drive5 sky130_fd_sc_hd__inv_2
Xdrv6 src6 0 0 vddb vddb drive6 sky130_fd_sc_hd__inv_2
Xdrv7 src7 0 0 vddb vddb drive7 sky130_fd_sc_hd__inv_2
Cload0 drive0 0 5f
Cload1 drive1 0 5f
Cload2 drive2 0 5f
Cload3 drive3 0 5f
Cload4 drive4 0 5f
Cload5 drive5 0 5f
Cload6 drive6 0 5f
Cload7 drive7 0 5f

* Input current sense
Vsense0 drive0 ph0 0
Vsense1 drive1 ph1 0
Vsense2 drive2 ph2 0
Vsense3 drive3 ph3 0
Vsense4 drive4 ph4 0
Vsense5 drive5 ph5 0
Vsense6 drive6 ph6 0
Vsense7 drive7 ph7 0

* Reference clock, rising at 10 ns + 20 ns * m
Vclksrc clksrc 0 PULSE({vsup} 0 10n 100p 100p 9.9n 20n)
Xclk clksrc 0 0 vddb vddb clk sky130_fd_sc_hd__inv_2

* Select and enable, inverted by the drivers
Vsel0src sel0src 0 PWL(0 {vsup} 311n {vsup} 311.1n 0 371n 0 371.1n {vsup} 431n {vsup} 431.1n 0 611n 0 611.1n {vsup})
Vsel1src sel1src 0 PWL(0 {vsup} 371n {vsup} 371.1n 0 551n 0 551.1n {vsup})
Vmodesrc modesrc 0 PWL(0 {vsup} 611n {vsup} 611.1n 0)
Vensrc ensrc 0 PWL(0 0 731n 0 731.1n {vsup})
Xsel0 sel0src 0 0 vddb vddb sel0 sky130_fd_sc_hd__inv_1
Xsel1 sel1src 0 0 vddb vddb sel1 sky130_fd_sc_hd__inv_1
Xmode modesrc 0 0 vddb vddb mode sky130_fd_sc_hd__inv_1
Xen ensrc 0 0 vddb vddb en sky130_fd_sc_hd__inv_1

* Device under test
Xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel1 sel0 mode en clk cmp ibias vdd 0 duty_detector

* Logic flip-flop on cmp
Xflop clk cmp 0 0 vddb vddb flop_q sky130_fd_sc_hd__dfxtp_1
Cwire cmp 0 5f

.ic v(xdut.filter_a1)=0.9 v(xdut.filter_a)=0.9 v(xdut.filter_b1)=0.9 v(xdut.filter_b)=0.9 v(xdut.ref_r1)=0.9 v(xdut.filter_r)=0.9
.tran 10p 760n 0 20p

.control
echo "duty_detector_tb: transient to 760 ns"
run

* Sample cmp after every decision
echo "cmp 5 ns after each clk edge"
let m = 0
while m lt 38
  let tsample = 15e-9 + 20e-9 * m
  meas tran cmp_now find v(cmp) at=$&tsample
  let bit = cmp_now gt 0.9
  let tns = tsample * 1e9
  echo "cmp_at_ns_$&tns = $&bit"
  let m = m + 1
end

* Check every segment
* Segment i starts 1 ns after a clk edge, so its third decision lands 59 ns after the change.
let tchange = vector(12)
let tchange[0] = 71e-9
let tchange[1] = 131e-9
let tchange[2] = 191e-9
let tchange[3] = 251e-9
let tchange[4] = 311e-9
let tchange[5] = 371e-9
let tchange[6] = 431e-9
let tchange[7] = 491e-9
let tchange[8] = 551e-9
let tchange[9] = 611e-9
let tchange[10] = 671e-9
let tchange[11] = 731e-9
let expect = vector(12)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let expect[5] = 1
let expect[6] = 0
let expect[7] = 1
let expect[8] = 0
let expect[9] = 1
let expect[10] = 0
let expect[11] = 0
let vdiff = v(xdut.filter_a) - v(xdut.filter_b)
let vdiff_ref = v(xdut.filter_a) - v(xdut.filter_r)
let failures = 0
let worst = 0
let i = 0
while i lt 11
  let tstart = tchange[i]
  let tstop = tstart + 60e-9
  let tend = tstop - 1e-9
  let tdecide = -1
  meas tran tdecide when v(cmp)=0.9 cross=last from=$&tstart to=$&tstop
  meas tran cmp_end find v(cmp) at=$&tend
  let tthird = tstart + 59e-9
  let tperiod = tthird - 1.25e-9
  if i lt 9
    meas tran diff_third avg vdiff from=$&tperiod to=$&tthird
  else
    meas tran diff_third avg vdiff_ref from=$&tperiod to=$&tthird
  end
  let bit = cmp_end gt 0.9
  let want = expect[i]
  let ok = (bit eq want) and (tdecide gt tstart)
  let seg = i + 1
  if ok
    let dt = (tdecide - tstart) * 1e9
    let mv = diff_third * 1000
    echo "decision_time_ns_seg$&seg = $&dt"
    echo "averaged_input_at_third_decision_mv_seg$&seg = $&mv"
    if dt gt worst
      let worst = dt
    end
  else
    echo "decision_seg$&seg = FAIL (cmp $&bit, expected $&want)"
    let failures = failures + 1
  end
  let i = i + 1
end
echo "decision_time_worst_ns = $&worst"

* Check power-down level
meas tran cmp_off find v(cmp) at=755n
let bit = cmp_off gt 0.9
echo "cmp_with_en_low = $&bit"
if bit
  let failures = failures + 1
end
echo "decision_failures = $&failures"

* Measure supply power
meas tran idd_on avg i(vdd) from=20n to=611n
meas tran idd_ref avg i(vdd) from=620n to=731n
meas tran idd_off avg i(vdd) from=740n to=760n
let power_uw = -idd_on * 1.8e6
let power_ref_uw = -idd_ref * 1.8e6
let power_off_uw = -idd_off * 1.8e6
echo "power_uw = $&power_uw"
echo "power_mode1_uw = $&power_ref_uw"
echo "power_en_low_uw = $&power_off_uw"

* Measure input charge per rising edge
* The window is symmetric about the edge so that the averager current cancels.
let trise = -1
meas tran trise when v(drive0)=0.9 rise=1 from=40n
let ta = trise - 100e-12
let tb = trise + 100e-12
meas tran qsel integ i(vsense0) from=$&ta to=$&tb
meas tran qidle integ i(vsense2) from=$&ta to=$&tb
let trise2 = -1
meas tran trise2 when v(drive2)=0.9 rise=1 from=40n
let ta = trise2 - 100e-12
let tb = trise2 + 100e-12
meas tran qidle integ i(vsense2) from=$&ta to=$&tb
if (trise gt 0) and (trise2 gt 0)
  let cin_sel = qsel / 1.8 * 1e15
  let cin_idle = qidle / 1.8 * 1e15
  echo "cin_selected_ff = $&cin_sel"
  echo "cin_unselected_ff = $&cin_idle"
else
  echo "cin = FAIL (edge not found)"
end

* Measure phase duty over eight cycles of each segment
let pair = vector(12) * 0
let pair[5] = 1
let pair[6] = 2
let pair[7] = 3
let pair[8] = 3
let pair[9] = 1
let j = 0
while j lt 12
  let tfrom = 45e-9
  if j gt 0
    let tfrom = tchange[j - 1] + 45e-9
  end
  let k = pair[j]
  let kc = k + 4
  let first = -1
  let last = -1
  let highk = 0
  let highc = 0
  meas tran first when v(drive$&k)=0.9 rise=1 from=$&tfrom
  meas tran last when v(drive$&k)=0.9 rise=9 from=$&tfrom
  let n = 1
  let good = (first gt 0) and (last gt first)
  while n lt 9
    let r = -1
    let f = -1
    let rc = -1
    let fc = -1
    meas tran r when v(drive$&k)=0.9 rise=$&n from=$&tfrom
    meas tran f when v(drive$&k)=0.9 fall=1 from=$&r
    meas tran rc when v(drive$&kc)=0.9 rise=1 from=$&r
    meas tran fc when v(drive$&kc)=0.9 fall=1 from=$&rc
    let good = good and (r gt 0) and (f gt r) and (rc gt 0) and (fc gt rc)
    let highk = highk + f - r
    let highc = highc + fc - rc
    let n = n + 1
  end
  if good
    let dutyk = highk / (last - first) * 100
    let dutyc = highc / (last - first) * 100
    echo "duty_pct_seg$&j:ph$&k = $&dutyk"
    echo "duty_pct_seg$&j:ph$&kc = $&dutyc"
  else
    echo "duty_seg$&j = FAIL (edges not found)"
  end
  let j = j + 1
end
.endc
.end
