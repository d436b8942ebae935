* Balance trim then common trim of one pair

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/phase_buffer.spice
.include ../../spice/duty_detector.spice

.options method=trap
.temp 27

.param vsup=1.8
.param tper=1.25n
.param tedge=50p

* Pair at about 52.2% and 47.8% before trim
.param duty=0.522

* The kit inverter rises about 45 ps slower than it falls into this load.
* Each source is shortened and the in_n source delayed by that much, so in_p and in_n reach the cell complementary at the set duty cycle.
.param skew=45p

* Supplies and bias currents
Vdd vdd 0 {vsup}
Vlogic vlogic 0 {vsup}
Vss vss 0 0
Ibias vlogic ibias dc 10u
Itrim vlogic itrim dc 5u

* Balance and common codes from logic, inverted by the drivers
Vt4 t4src 0 {vsup}
Vt3 t3src 0 {vsup}
Vt2 t2src 0 {vsup}
Vt1 t1src 0 {vsup}
Vt0 t0src 0 {vsup}
Vc4 c4src 0 {vsup}
Vc3 c3src 0 {vsup}
Vc2 c2src 0 {vsup}
Vc1 c1src 0 {vsup}
Vc0 c0src 0 {vsup}
Xt4 t4src vss vss vlogic vlogic t4 sky130_fd_sc_hd__inv_1
Xt3 t3src vss vss vlogic vlogic t3 sky130_fd_sc_hd__inv_1
Xt2 t2src vss vss vlogic vlogic t2 sky130_fd_sc_hd__inv_1
Xt1 t1src vss vss vlogic vlogic t1 sky130_fd_sc_hd__inv_1
Xt0 t0src vss vss vlogic vlogic t0 sky130_fd_sc_hd__inv_1
Xc4 c4src vss vss vlogic vlogic c4 sky130_fd_sc_hd__inv_1
Xc3 c3src vss vss vlogic vlogic c3 sky130_fd_sc_hd__inv_1
Xc2 c2src vss vss vlogic vlogic c2 sky130_fd_sc_hd__inv_1
Xc1 c1src vss vss vlogic vlogic c1 sky130_fd_sc_hd__inv_1
Xc0 c0src vss vss vlogic vlogic c0 sky130_fd_sc_hd__inv_1

* Detector mode from logic, inverted by its driver
Vmodesrc modesrc 0 {vsup}
Xmode modesrc vss vss vlogic vlogic mode sky130_fd_sc_hd__inv_1

* Ring phase sources
Vsp src_p 0 pulse(0 {vsup} 0 {tedge} {tedge} {(1-duty)*tper-skew-tedge} {tper})
Vsn src_n 0 pulse(0 {vsup} {(1-duty)*tper} {tedge} {tedge} {duty*tper-skew-tedge} {tper})

* Kit inverters in place of the ring buffers
Xdp src_p vss vss vlogic vlogic in_p sky130_fd_sc_hd__inv_2
Xdn src_n vss vss vlogic vlogic in_n sky130_fd_sc_hd__inv_2
Cwp in_p vss 6f
Cwn in_n vss 6f

Xbuf in_p in_n t4 t3 t2 t1 t0 vss c4 c3 c2 c1 c0 vss out_p out_n itrim vdd vss phase_buffer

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
Xdet out_p out_p out_p out_p out_n out_n out_n out_n vss vss mode vdd clk cmp ibias vdd vss duty_detector

* Logic flip-flop on cmp
Xflop clk cmp vss vss vlogic vlogic cmp_q sky130_fd_sc_hd__dfxtp_1
Cwcmp cmp vss 5f

.ic v(xdet.filter_a1)=0.9 v(xdet.filter_b1)=0.9 v(xdet.filter_a)=0.9 v(xdet.filter_b)=0.9 v(xdet.ref_r1)=0.9 v(xdet.filter_r)=0.9

.control

set failures = 0
let vsup = @vdd[dc]
let half = vsup/2
let per = 1.25e-9

* Set the step times
* Every change lands 2 ns after a clk edge, and cmp is read 2 ns after the second edge that follows.
* The first read comes 40 ns later, because the averagers start from a guess.
let tdecide = vector(10)*40e-9 + 81e-9
let tfinal = tdecide[9]
let tstop = tfinal + 25e-9

* Start both searches at code 0, the trial of the balance sign bit
let balance = vector(5)*0
let common = vector(5)*0
let bits = balance
let code = 0
let tnext = tdecide[0]
stop when time > $&tnext
echo "trim_sequence: balance trim against the pair (mode 0)"
tran 10p $&tstop 0 20p

let step = 0
while step < 10
  let bit = 4 - (step % 5)

  * Read cmp at the stop
  let n = length(time)
  let now = time[n-1]
  let high = v(cmp)[n-1] gt half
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
  if bit > 0
    let lower = bit - 1
    let bits[$&lower] = 1
  end
  let code = -16*bits[4] + 8*bits[3] + 4*bits[2] + 2*bits[1] + bits[0]
  let tns = now*1e9
  if step < 5
    echo "balance bit$&bit: trial $&trial, cmp $&high at $&tns ns, code now $&code"
    let balance = bits
  else
    echo "common bit$&bit: trial $&trial, cmp $&high at $&tns ns, code now $&code"
    let common = bits
  end

  * Hand over to the common trim against the reference (mode 1)
  if step = 4
    set balance_final = "$&code"
    echo "trim_sequence: common trim against the reference (mode 1)"
    let bits = vector(5)*0
    let code = 0
    alter vmodesrc dc = 0
  end

  * Drive both codes
  let l0 = vsup*(1 - balance[0])
  let l1 = vsup*(1 - balance[1])
  let l2 = vsup*(1 - balance[2])
  let l3 = vsup*(1 - balance[3])
  let l4 = vsup*(1 - balance[4])
  alter vt0 dc = $&l0
  alter vt1 dc = $&l1
  alter vt2 dc = $&l2
  alter vt3 dc = $&l3
  alter vt4 dc = $&l4
  let l0 = vsup*(1 - common[0])
  let l1 = vsup*(1 - common[1])
  let l2 = vsup*(1 - common[2])
  let l3 = vsup*(1 - common[3])
  let l4 = vsup*(1 - common[4])
  alter vc0 dc = $&l0
  alter vc1 dc = $&l1
  alter vc2 dc = $&l2
  alter vc3 dc = $&l3
  alter vc4 dc = $&l4

  delete all
  if step < 9
    let tnext = tdecide[step+1]
    stop when time > $&tnext
  end
  resume
  let step = step + 1
end

echo "final_balance_code = $balance_final"
echo "final_common_code = $&code"

* Measure the input and output duty over eight cycles
let tfrom = tfinal + 5e-9
let position = 0
foreach node in_p out_p out_n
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
    echo "duty_pct_$node = $&duty_pct"
    if (abs(duty_pct - 50) gt 0.5) and (position gt 0)
      echo "trim_sequence: $node ends more than 0.5% from 50%"
      let failed = $failures + 1
      set failures = "$&failed"
    end
  else
    echo "trim_sequence: duty of $node failed to measure"
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let position = position + 1
end

echo "failures = $failures"
.endc

.end
