* Trim and detector polarity check

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/phase_buffer.spice
.include ../../spice/duty_detector.spice

.options method=trap
.temp 27

.param vsup=1.8
.param tper=1.25n
.param tedge=50p
.param duty=0.5

* The kit inverter rises about 45 ps slower than it falls into this load.
* Each source is shortened and the in_n source delayed by that much, so in_p and in_n reach the cell complementary at the set duty cycle.
.param skew=45p

* Supplies
Vdd vdd 0 {vsup}
Vlogic vlogic 0 {vsup}
Vss vss 0 0
Ibias vlogic ibias dc 10u
Itrim vlogic itrim dc 5u

* Trim code from logic, inverted by the drivers
Vt4 t4src 0 {vsup}
Vt3 t3src 0 {vsup}
Vt2 t2src 0 {vsup}
Vt1 t1src 0 {vsup}
Vt0 t0src 0 {vsup}
Xt4 t4src vss vss vlogic vlogic t4 sky130_fd_sc_hd__inv_1
Xt3 t3src vss vss vlogic vlogic t3 sky130_fd_sc_hd__inv_1
Xt2 t2src vss vss vlogic vlogic t2 sky130_fd_sc_hd__inv_1
Xt1 t1src vss vss vlogic vlogic t1 sky130_fd_sc_hd__inv_1
Xt0 t0src vss vss vlogic vlogic t0 sky130_fd_sc_hd__inv_1

* Ring phase sources
Vsp src_p 0 pulse(0 {vsup} 0 {tedge} {tedge} {(1-duty)*tper-skew-tedge} {tper})
Vsn src_n 0 pulse(0 {vsup} {(1-duty)*tper} {tedge} {tedge} {duty*tper-skew-tedge} {tper})

* Kit inverters in place of the ring buffers
Xdp src_p vss vss vlogic vlogic in_p sky130_fd_sc_hd__inv_2
Xdn src_n vss vss vlogic vlogic in_n sky130_fd_sc_hd__inv_2
Cwp in_p vss 6f
Cwn in_n vss 6f

Xbuf in_p in_n t4 t3 t2 t1 t0 vss vss vss vss vss vss vss out_p out_n itrim vdd vss phase_buffer

* Four sampler clocks, wire and divider input
.subckt lane_clocks clk vlogic vss
Xff0 clk vss vss vss vlogic vlogic q0 sky130_fd_sc_hd__dfxtp_2
Xff1 clk vss vss vss vlogic vlogic q1 sky130_fd_sc_hd__dfxtp_2
Xff2 clk vss vss vss vlogic vlogic q2 sky130_fd_sc_hd__dfxtp_2
Xff3 clk vss vss vss vlogic vlogic q3 sky130_fd_sc_hd__dfxtp_2
Cwire clk vss 50f
XMdp divide clk vlogic vlogic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn divide clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lane_clocks

Xlp out_p vlogic vss lane_clocks
Xln out_n vlogic vss lane_clocks

* Reference clock, rising near 19 ns + 20 ns * m
Vclksrc clksrc 0 pulse({vsup} 0 19n 100p 100p 9.9n 20n)
Xclk clksrc vss vss vlogic vlogic clk sky130_fd_sc_hd__inv_2

* The unused pair inputs hang on this pair, ph1 to ph3 on out_p and ph5 to ph7 on out_n, so both outputs carry the same detector load.
Xdet out_p out_p out_p out_p out_n out_n out_n out_n vss vss vss vdd clk cmp ibias vdd vss duty_detector

* Logic flip-flop on cmp
Xflop clk cmp vss vss vlogic vlogic cmp_q sky130_fd_sc_hd__dfxtp_1
Cwcmp cmp vss 5f

.ic v(xdet.filter_a1)=0.9 v(xdet.filter_b1)=0.9 v(xdet.filter_a)=0.9 v(xdet.filter_b)=0.9 v(xdet.ref_r1)=0.9 v(xdet.filter_r)=0.9

.control

set failures = 0

* Read supply, period, edge and skew back from the sources
let vsup = @vdd[dc]
let half = vsup/2
let source = @vsp[pulse]
let per = source[6]
let edge = source[3]
let skew = per/2 - edge - source[5]

* Set the step times
* Every code change lands 2 ns after a clk edge, and cmp is read 2 ns after the second edge that follows.
let tdecide = vector(5)*40e-9 + 41e-9
let tfinal = 201e-9
let tstop = 220e-9

foreach sign 1 -1
  if $sign > 0
    set tag = high
  else
    set tag = low
  end
  let error = 1.5*$sign
  echo "trim_polarity: input duty error $&error%"

  * Set the input duty cycle
  let d = 0.5 + error/100
  let hp = (1-d)*per - skew - edge
  let hn = d*per - skew - edge
  let tdn = (1-d)*per
  alter @vsp[pulse] = [ 0 $&vsup 0 $&edge $&edge $&hp $&per ]
  alter @vsn[pulse] = [ 0 $&vsup $&tdn $&edge $&edge $&hn $&per ]

  * Start the search at code 0, the trial of the sign bit
  let bits = vector(5)*0
  foreach index 4 3 2 1 0
    alter vt$index dc = $&vsup
  end
  let code = 0

  delete all
  let tnext = tdecide[0]
  stop when time > $&tnext
  echo "trim_polarity: start at code 0"
  tran 1p $&tstop 0 10p

  let step = 0
  while step < 5
    let bit = 4 - step

    * Read cmp at the stop
    let n = length(time)
    let now = time[n-1]
    let cmp_now = v(cmp)[n-1]

    * Average the detector input over the 800 MHz period before the edge
    let tedge = tdecide[step] - 1.9e-9
    let tback = tedge - per
    let average_a = -10
    let average_b = -10
    meas tran average_a avg v(xdet.filter_a) from=$&tback to=$&tedge
    meas tran average_b avg v(xdet.filter_b) from=$&tback to=$&tedge
    let filter_mv = 1000*(average_a - average_b)
    if (average_a lt 0) or (average_b lt 0)
      echo "trim_polarity: detector input failed to measure at bit $&bit"
      let failed = $failures + 1
      set failures = "$&failed"
    end
    let high = cmp_now gt half
    let trial = code

    * Decide the bit
    * The sign bit carries weight -16, so its trial value is 0 and it takes cmp itself.
    * Every magnitude bit carries a positive weight, so it takes the inverse of cmp.
    if bit = 4
      let bits[4] = high
    else
      let bits[$&bit] = 1 - high
    end

    * Set the next trial bit
    if step < 4
      let lower = bit - 1
      let bits[$&lower] = 1
    end
    let code = -16*bits[4] + 8*bits[3] + 4*bits[2] + 2*bits[1] + bits[0]
    let tns = now*1e9
    echo "bit$&bit: trial $&trial, cmp $&high at $&tns ns (averaged input $&filter_mv mV), code now $&code"

    * Drive the new code
    foreach index 4 3 2 1 0
      let level = vsup*(1 - bits[$index])
      alter vt$index dc = $&level
    end

    delete all
    if step < 4
      let tnext = tdecide[step+1]
      stop when time > $&tnext
    end
    resume
    let step = step + 1
  end

  * Search result
  let final = code
  let b4 = bits[4]
  let b3 = bits[3]
  let b2 = bits[2]
  let b1 = bits[1]
  let b0 = bits[0]
  echo "final_code_$tag = $&final"
  echo "final_trim_$tag = $&b4$&b3$&b2$&b1$&b0"

  * Measure the input and output duty over eight cycles
  let tfrom = tfinal + 5e-9
  let position = 0
  foreach node in_p in_n out_p out_n
    let first = -1
    let last = -1
    meas tran first when v($node)=$&half rise=1 td=$&tfrom
    meas tran last when v($node)=$&half rise=9 td=$&tfrom
    let good = (first gt 0) and (last gt first)
    let high_time = 0
    let cycle = 1
    while cycle < 9
      let r = -1
      let f = -1
      meas tran r when v($node)=$&half rise=$&cycle td=$&tfrom
      meas tran f when v($node)=$&half fall=1 td=$&r
      let good = good and (r gt 0) and (f gt r)
      let high_time = high_time + f - r
      let cycle = cycle + 1
    end
    if good
      let duty_pct = 100*high_time/(last - first)
      echo "duty_pct_{$node}_$tag = $&duty_pct"
      let off = abs(duty_pct - 50)
      if (position gt 1) and (off gt 0.3)
          echo "trim_polarity: $node more than one LSB from 50% at input error $&error%"
          let failed = $failures + 1
          set failures = "$&failed"
      end
    else
      echo "trim_polarity: duty of $node failed to measure at input error $&error%"
      let failed = $failures + 1
      set failures = "$&failed"
    end
    let position = position + 1
  end
end

echo "failures = $failures"
.endc

.end
