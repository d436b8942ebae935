* phase_buffer testbench, typical corner

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/phase_buffer.spice

.options method=trap
.temp 27

.param vsup=1.8
.param tper=1.25n
.param tedge=50p

* The kit inverter rises about 45 ps slower than it falls into this load.
* Each source is shortened and the in_n source delayed by that much, so in_p and in_n reach the cell complementary at the set duty cycle.
.param skew=45p

* Trim bias, one constant-gm unit of the bias cell
.param itrim=5u

* Run every code with 1, or only -16, -1, 0, 1 and 15 with 0
.param full=1

* Supplies
Vdd vdd 0 {vsup}
Vlogic vlogic 0 {vsup}
Vss vss 0 0
Vfull full 0 {full}
Itrim vlogic ibias dc {itrim}

* Balance and common codes
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vth th 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vch ch 0 0

* Clock sources
Vsp src_p 0 pulse(0 {vsup} 0 {tedge} {tedge} {tper/2-skew-tedge} {tper})
Vsn src_n 0 pulse(0 {vsup} {tper/2} {tedge} {tedge} {tper/2-skew-tedge} {tper})

* Kit inverters in place of the ring buffers
Xdp src_p vss vss vlogic vlogic in_p sky130_fd_sc_hd__inv_2
Xdn src_n vss vss vlogic vlogic in_n sky130_fd_sc_hd__inv_2
Cwp in_p vss 6f
Cwn in_n vss 6f

Xdut in_p in_n t4 t3 t2 t1 t0 th c4 c3 c2 c1 c0 ch out_p out_n ibias vdd vss phase_buffer

* Four sampler clocks, wire and divider input
.subckt phase_load clk vlogic vss
Xff0 clk vss vss vss vlogic vlogic q0 sky130_fd_sc_hd__dfxtp_2
Xff1 clk vss vss vss vlogic vlogic q1 sky130_fd_sc_hd__dfxtp_2
Xff2 clk vss vss vss vlogic vlogic q2 sky130_fd_sc_hd__dfxtp_2
Xff3 clk vss vss vss vlogic vlogic q3 sky130_fd_sc_hd__dfxtp_2
Cwire clk vss 50f
XMdp divide clk vlogic vlogic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn divide clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_load

Xlp out_p vlogic vss phase_load
Xln out_n vlogic vss phase_load

.control

* Start the tallies
set failures = 0

* Read supply, period, edge and skew back from the sources
let vsup = @vdd[dc]
let half = vsup/2
let source = @vsp[pulse]
let per = source[6]
let edge = source[3]
let skew = per/2 - edge - source[5]
let full = @vfull[dc]

* Sweep each trim alone at 50% input, then sample codes at 47% and 53%, then the half steps at code 0
* Passes: 1 balance sweep, 2 common sweep, 3 balance at 47%, 4 balance at 53%, 5 balance half, 6 common half
set zero_p = 0
set zero_n = 0
foreach pass 1 2 3 4 5 6
  set pct = 50
  set name = balance
  if $pass = 2
    set name = common
  end
  if $pass = 5
    set name = balance_half
  end
  if $pass = 6
    set name = common_half
  end
  if $pass = 3
    set pct = 47
  end
  if $pass = 4
    set pct = 53
  end
  if full > 0.5
    set codes = ( -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
    if $pct <> 50
      set codes = ( -16 -8 0 8 15 )
    end
  else
    set codes = ( -16 -1 0 1 15 )
    if $pct <> 50
      set codes = ( 0 )
    end
  end
  if $pass >= 5
    set codes = ( 0 )
  end
  let half_bit = 0
  let common_half_bit = 0
  if $pass = 5
    let half_bit = vsup
  end
  if $pass = 6
    let common_half_bit = vsup
  end
  alter vth dc = $&half_bit
  alter vch dc = $&common_half_bit
  let d = $pct/100
  let hp = (1-d)*per - skew - edge
  let hn = d*per - skew - edge
  let tdn = (1-d)*per
  alter @vsp[pulse] = [ 0 $&vsup 0 $&edge $&edge $&hp $&per ]
  alter @vsn[pulse] = [ 0 $&vsup $&tdn $&edge $&edge $&hn $&per ]

  * Start the tallies of this pass
  let count = 0
  set minstep = 100
  set maxstep = -100

  foreach code $codes
    echo "phase_buffer_tb: input $pct%, $name code $code"

    * Split the code into two's complement bits
    let u = $code
    if u < 0
      let u = u + 32
    end
    let bit = vector(5)*0
    let k = 4
    while k >= 0
      if u >= 2^k
        let bit[k] = 1
        let u = u - 2^k
      end
      let k = k - 1
    end

    * Drive the code onto one trim and zero onto the other
    let balance = vsup*bit
    let common = 0*bit
    if $pass = 2
      let common = balance
      let balance = 0*bit
    end
    let b0 = balance[0]
    let b1 = balance[1]
    let b2 = balance[2]
    let b3 = balance[3]
    let b4 = balance[4]
    let c0 = common[0]
    let c1 = common[1]
    let c2 = common[2]
    let c3 = common[3]
    let c4 = common[4]
    alter vt0 dc = $&b0
    alter vt1 dc = $&b1
    alter vt2 dc = $&b2
    alter vt3 dc = $&b3
    alter vt4 dc = $&b4
    alter vc0 dc = $&c0
    alter vc1 dc = $&c1
    alter vc2 dc = $&c2
    alter vc3 dc = $&c3
    alter vc4 dc = $&c4

    tran 1p 5.45n 0 10p

    * Measure edges in the fourth cycle
    let ir1 = -1
    let if1 = -1
    let nr1 = -1
    let nf1 = -1
    let pr1 = -1
    let pf1 = -1
    let qr1 = -1
    let qf1 = -1
    let iavg = 1
    meas tran ir1 when v(in_p)=$&half rise=1 td=3.75n
    meas tran if1 when v(in_p)=$&half fall=1 td=3.75n
    meas tran nr1 when v(in_n)=$&half rise=1 td=3.75n
    meas tran nf1 when v(in_n)=$&half fall=1 td=3.75n
    meas tran pr1 when v(out_p)=$&half rise=1 td=3.75n
    meas tran pf1 when v(out_p)=$&half fall=1 td=3.75n
    meas tran qr1 when v(out_n)=$&half rise=1 td=3.75n
    meas tran qf1 when v(out_n)=$&half fall=1 td=3.75n
    meas tran iavg avg i(vdd) from=3.75n to=5n
    let missing = (ir1 lt 0) + (if1 lt 0) + (nr1 lt 0) + (nf1 lt 0) + (pr1 lt 0) + (pf1 lt 0) + (qr1 lt 0) + (qf1 lt 0) + (iavg gt 0)
    if missing > 0
      echo "phase_buffer_tb: measurement failed at input $pct%, $name code $code"
      let failed = $failures + missing
      set failures = "$&failed"
      continue
    end

    * Fold each interval into one period
    let span = vector(5)
    let span[0] = if1 - ir1
    let span[1] = nr1 - nf1
    let span[2] = pf1 - pr1
    let span[3] = qf1 - qr1
    let span[4] = pr1 - ir1
    let span = span - per*floor(span/per)

    let duty_in = 100*span[0]/per
    let duty_p = 100*span[2]/per
    let duty_n = 100*span[3]/per
    let error = duty_p + duty_n - 100
    let delay_ps = 1e12*span[4]
    let power = -1e3*vsup*iavg

    set tag = "in{$pct}_{$name}$code"
    echo "duty_in_pct_$tag = $&duty_in"
    echo "duty_p_pct_$tag = $&duty_p"
    echo "duty_n_pct_$tag = $&duty_n"
    echo "complement_error_pct_$tag = $&error"
    echo "delay_ps_$tag = $&delay_ps"
    echo "power_mw_$tag = $&power"

    * Keep code 0 of the balance sweep as the reference of the half steps
    if $pass = 1
      if $code = 0
        set zero_p = "$&duty_p"
        set zero_n = "$&duty_n"
      end
    end
    if $pass >= 5
      let half_p = duty_p - ($zero_p)
      let half_n = duty_n - ($zero_n)
      echo "half_step_p_pct_$name = $&half_p"
      echo "half_step_n_pct_$name = $&half_n"
    end

    * Track the step of out_p duty per code
    if count = 0
      set first = "$&duty_p"
      set first_code = $code
    else
      let step = (duty_p - ($previous))/(($code) - ($previous_code))
      if step < $minstep
        set minstep = "$&step"
      end
      if step > $maxstep
        set maxstep = "$&step"
      end
    end
    set previous = "$&duty_p"
    set previous_code = $code
    let count = count + 1
  end

  * Summarize the sweep of each trim
  if $pass <= 2
    if count < 2
      echo "phase_buffer_tb: no $name summary"
    else
      let lsb = (($previous) - ($first))/(($previous_code) - ($first_code))
      let monotonic = $minstep gt 0
      echo "lsb_pct_$name = $&lsb"
      echo "step_min_pct_$name = $minstep"
      echo "step_max_pct_$name = $maxstep"
      echo "monotonic_$name = $&monotonic"
    end
  end
end

echo "meas_failures = $failures"
.endc

.end
