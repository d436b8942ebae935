* phase_buffer testbench, typical corner

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/phase_buffer.spice

.options method=trap
.temp 27

.param vsup=1.8
.param tper=1.25n
.param tedge=50p

* The kit inverter rises about 26 ps slower than it falls into this load.
* Each source is shortened and the in_n source delayed by that much, so in_p and in_n reach the cell complementary at the set duty cycle.
.param skew=26p

* Supplies
Vdd vdd 0 {vsup}
Vlogic vlogic 0 {vsup}
Vss vss 0 0

* Trim code
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* Clock sources
Vsp src_p 0 pulse(0 {vsup} 0 {tedge} {tedge} {tper/2-skew-tedge} {tper})
Vsn src_n 0 pulse(0 {vsup} {tper/2} {tedge} {tedge} {tper/2-skew-tedge} {tper})

* Kit inverters in place of the ring buffers
Xdp src_p vss vss vlogic vlogic in_p sky130_fd_sc_hd__inv_2
Xdn src_n vss vss vlogic vlogic in_n sky130_fd_sc_hd__inv_2
Cwp in_p vss 6f
Cwn in_n vss 6f

Xdut in_p in_n t4 t3 t2 t1 t0 out_p out_n vdd vss phase_buffer

* Four sampler clocks, wire and divider dummy
.subckt phase_load clk vlogic vss
Xff0 clk vss vss vss vlogic vlogic q0 sky130_fd_sc_hd__dfxtp_2
Xff1 clk vss vss vss vlogic vlogic q1 sky130_fd_sc_hd__dfxtp_2
Xff2 clk vss vss vss vlogic vlogic q2 sky130_fd_sc_hd__dfxtp_2
Xff3 clk vss vss vss vlogic vlogic q3 sky130_fd_sc_hd__dfxtp_2
Cwire clk vss 50f
XMdp dummy clk vlogic vlogic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn dummy clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phase_load

Xlp out_p vlogic vss phase_load
Xln out_n vlogic vss phase_load

.control

* Start the tallies
set failures = 0
set minstep = 100
set maxstep = -100
set powermax = 0

* Read supply, period, edge and skew back from the sources
let vsup = @vdd[dc]
let half = vsup/2
let source = @vsp[pulse]
let per = source[6]
let edge = source[3]
let skew = per/2 - edge - source[5]

* Sweep every code at 50% and the sample codes at 47% and 53%
foreach pct 50 47 53
  if $pct = 50
    set codes = ( -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
  else
    set codes = ( -16 -8 -1 0 1 8 15 )
  end
  let d = $pct/100
  let hp = (1-d)*per - skew - edge
  let hn = d*per - skew - edge
  let tdn = (1-d)*per
  alter @vsp[pulse] = [ 0 $&vsup 0 $&edge $&edge $&hp $&per ]
  alter @vsn[pulse] = [ 0 $&vsup $&tdn $&edge $&edge $&hn $&per ]

  foreach code $codes
    echo "phase_buffer_tb: input $pct%, code $code"

    * Set trim[4:0] to the two's complement of the code
    let u = $code
    if u < 0
      let u = u + 32
    end
    let b4 = 0
    if u >= 16
      let b4 = 1
      let u = u - 16
    end
    let b3 = 0
    if u >= 8
      let b3 = 1
      let u = u - 8
    end
    let b2 = 0
    if u >= 4
      let b2 = 1
      let u = u - 4
    end
    let b1 = 0
    if u >= 2
      let b1 = 1
      let u = u - 2
    end
    let v4 = vsup*b4
    let v3 = vsup*b3
    let v2 = vsup*b2
    let v1 = vsup*b1
    let v0 = vsup*u
    alter vt4 dc = $&v4
    alter vt3 dc = $&v3
    alter vt2 dc = $&v2
    alter vt1 dc = $&v1
    alter vt0 dc = $&v0

    tran 1p 4.2n 0 10p

    * Measure edges in the third cycle
    let ir1 = -1
    let if1 = -1
    let nr1 = -1
    let nf1 = -1
    let pr1 = -1
    let pf1 = -1
    let qr1 = -1
    let qf1 = -1
    let iavg = 1
    meas tran ir1 when v(in_p)=$&half rise=1 td=2.5n
    meas tran if1 when v(in_p)=$&half fall=1 td=2.5n
    meas tran nr1 when v(in_n)=$&half rise=1 td=2.5n
    meas tran nf1 when v(in_n)=$&half fall=1 td=2.5n
    meas tran pr1 when v(out_p)=$&half rise=1 td=2.5n
    meas tran pf1 when v(out_p)=$&half fall=1 td=2.5n
    meas tran qr1 when v(out_n)=$&half rise=1 td=2.5n
    meas tran qf1 when v(out_n)=$&half fall=1 td=2.5n
    meas tran iavg avg i(vdd) from=2.5n to=3.75n
    let missing = (ir1 lt 0) + (if1 lt 0) + (nr1 lt 0) + (nf1 lt 0) + (pr1 lt 0) + (pf1 lt 0) + (qr1 lt 0) + (qf1 lt 0) + (iavg gt 0)
    if missing > 0
      echo "phase_buffer_tb: measurement failed at input $pct%, code $code"
      let failed = $failures + missing
      set failures = "$&failed"
      continue
    end

    * Fold each interval into one period
    let span = vector(6)
    let span[0] = if1 - ir1
    let span[1] = nr1 - nf1
    let span[2] = pf1 - pr1
    let span[3] = qr1 - qf1
    let span[4] = pr1 - ir1
    let span[5] = pf1 - if1
    let span = span - per*floor(span/per)
    let in_high = span[0]
    let in_n_low = span[1]
    let p_high = span[2]
    let n_low = span[3]
    let rise_delay = span[4]
    let fall_delay = span[5]

    let duty_in = 100*in_high/per
    let duty_p = 100*p_high/per
    let duty_n = 100 - 100*n_low/per
    let in_error = 100*(in_high - in_n_low)/per
    let error = 100*(p_high - n_low)/per
    let rise_ps = 1e12*rise_delay
    let fall_ps = 1e12*fall_delay
    let power = -1e3*vsup*iavg

    set tag = "in{$pct}_c$code"
    echo "duty_in_pct_$tag = $&duty_in"
    echo "complement_in_pct_$tag = $&in_error"
    echo "duty_p_pct_$tag = $&duty_p"
    echo "duty_n_pct_$tag = $&duty_n"
    echo "complement_error_pct_$tag = $&error"
    echo "delay_rise_ps_$tag = $&rise_ps"
    echo "delay_fall_ps_$tag = $&fall_ps"
    echo "power_mw_$tag = $&power"

    if power > $powermax
      set powermax = "$&power"
    end

    * Track the step of out_p duty at 50% input
    if $pct = 50
      if $code = -16
        set first = "$&duty_p"
      else
        let step = duty_p - $previous
        if step < $minstep
          set minstep = "$&step"
        end
        if step > $maxstep
          set maxstep = "$&step"
        end
      end
      if $code = 0
        set zero = "$&duty_p"
        set zero_error = "$&error"
        set zero_delay = "$&rise_ps"
      end
      set previous = "$&duty_p"
    end
  end
end

* Summarize the trim
echo "meas_failures = $failures"
if $failures > 0
  echo "phase_buffer_tb: summary withheld after failed measurements"
else
  let lsb = ($previous - $first)/31
  let low = $first - $zero
  let high = $previous - $zero
  let monotonic = $minstep gt 0
  echo "trim_lsb_pct = $&lsb"
  echo "trim_step_min_pct = $minstep"
  echo "trim_step_max_pct = $maxstep"
  echo "trim_range_low_pct = $&low"
  echo "trim_range_high_pct = $&high"
  echo "trim_monotonic = $&monotonic"
  echo "complement_error_pct = $zero_error"
  echo "delay_ps = $zero_delay"
  echo "power_mw = $powermax"
end
.endc

.end
