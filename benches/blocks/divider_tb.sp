* divider testbench, typical corner

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/divider.spice

.options method=trap
.temp 27

.param vsup=1.8
.param tclk=1.25n
.param tedge=60p

* Supplies
Vdd vdd 0 {vsup}
Vdrv vdrv 0 {vsup}
Vss vss 0 0

* Drive phase 0 through a kit inverter
Vclk clk_src 0 pulse(0 {vsup} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
Xclk_drv clk_src vss vss vdrv vdrv clk sky130_fd_sc_hd__inv_12

* Load phase 0 with four sampler clocks and their wire
Xsampler0 clk vss vss vss vdrv vdrv sample0 sky130_fd_sc_hd__dfxtp_2
Xsampler1 clk vss vss vss vdrv vdrv sample1 sky130_fd_sc_hd__dfxtp_2
Xsampler2 clk vss vss vss vdrv vdrv sample2 sky130_fd_sc_hd__dfxtp_2
Xsampler3 clk vss vss vss vdrv vdrv sample3 sky130_fd_sc_hd__dfxtp_2
Cwire clk vss 50f

* Release reset through a kit inverter
Vrst rst_src 0 pulse({vsup} 0 {4*tclk} 50p 50p 1 2)
Xrst_drv rst_src vss vss vdrv vdrv rstb sky130_fd_sc_hd__inv_1

* Set the ratio through kit inverters
Vsel0 sel0_src 0 {vsup}
Vsel1 sel1_src 0 {vsup}
Vsel2 sel2_src 0 {vsup}
Xsel0 sel0_src vss vss vdrv vdrv nsel0 sky130_fd_sc_hd__inv_1
Xsel1 sel1_src vss vss vdrv vdrv nsel1 sky130_fd_sc_hd__inv_1
Xsel2 sel2_src vss vss vdrv vdrv nsel2 sky130_fd_sc_hd__inv_1

Xdiv clk nsel2 nsel1 nsel0 rstb out vdd vss divider

* Load the output like the PFD inputs
Xpfd_ref out vss vss vdrv vdrv pfd_load0 sky130_fd_sc_hd__inv_2
Xpfd_div out vss vss vdrv vdrv pfd_load1 sky130_fd_sc_hd__inv_2

.control
set total = 0
set cases = 0

foreach f 800 1600
  foreach n 10 11 12 13 14 15 16
    if ($f = 800) | ($n = 10) | ($n = 16)

      * Set ratio and clock for this case
      let per = 1e-6/$f
      let high = per/2 - 60p
      let release = 4*per
      let sel = $n - 10
      let bit2 = floor(sel/4)
      let bit1 = floor(sel/2) - 2*bit2
      let bit0 = sel - 2*floor(sel/2)
      let src0 = 1.8*(1 - bit0)
      let src1 = 1.8*(1 - bit1)
      let src2 = 1.8*(1 - bit2)
      alter vsel0 dc = $&src0
      alter vsel1 dc = $&src1
      alter vsel2 dc = $&src2
      alter @vclk[pulse] = [ 0 1.8 0 60p 60p $&high $&per ]
      alter @vrst[pulse] = [ 1.8 0 $&release 50p 50p 1 2 ]
      let step = per/50
      let stop = release + (10 + 3*$n)*per
      echo "running N = $n at $f MHz"
      tran $&step $&stop

      * Find reset release and the first clock edge after it
      let t_rstb = -1
      meas tran t_rstb when v(rstb)=0.9 rise=1
      let t_first = -1
      meas tran t_first when v(clk)=0.9 rise=1 td=$&t_rstb

      * Find four output edges
      let t_out1 = -1
      let t_out2 = -1
      let t_out3 = -1
      let t_out4 = -1
      meas tran t_out1 when v(out)=0.9 rise=1
      meas tran t_out2 when v(out)=0.9 rise=2
      meas tran t_out3 when v(out)=0.9 rise=3
      meas tran t_out4 when v(out)=0.9 rise=4

      * Count clock cycles in each output period
      let count1 = (t_out2 - t_out1)/per
      let count2 = (t_out3 - t_out2)/per
      let count3 = (t_out4 - t_out3)/per
      let bad = 0
      if (t_out1 lt 0) | (t_out2 lt 0) | (t_out3 lt 0) | (t_out4 lt 0) | (t_first lt 0)
        let bad = 3
      else
        let bad = (abs(count1 - $n) gt 0.25) + (abs(count2 - $n) gt 0.25) + (abs(count3 - $n) gt 0.25)
      end
      let sum = $total + bad
      set total = "$&sum"
      let runs = $cases + 1
      set cases = "$&runs"
      echo "cycles_n{$n}_{$f}mhz_1 = $&count1"
      echo "cycles_n{$n}_{$f}mhz_2 = $&count2"
      echo "cycles_n{$n}_{$f}mhz_3 = $&count3"
      echo "miscounts_n{$n}_{$f}mhz = $&bad"

      * Trace the first output edge back to its clock edge
      * The prescaler output falls on the launching edge, so the launch is
      * the last clock edge before that fall.
      let window = t_out1 - 1n
      let t_fall = -1
      meas tran t_fall when v(xdiv.prescale)=0.9 fall=1 td=$&window
      if (t_fall lt 0) | (t_first lt 0) | (t_out1 lt 0)
        echo "latency_n{$n}_{$f}mhz = failed"
      else
        let launch = floor((t_fall - t_first)/per)
        let latency = launch + 1
        let delay_ps = (t_out1 - t_first - launch*per)*1e12
        echo "latency_cycles_n{$n}_{$f}mhz = $&latency"
        echo "clk_to_out_ps_n{$n}_{$f}mhz = $&delay_ps"
      end

      * Measure clock edges and power at 800 MHz, N = 16
      if ($f = 800) & ($n = 16)
        let t_lo = -1
        let t_hi = -1
        meas tran t_lo when v(clk)=0.36 rise=3
        meas tran t_hi when v(clk)=1.44 rise=3
        let rise_ps = (t_hi - t_lo)*1e12
        if (t_lo gt 0) & (t_hi gt 0)
          echo "clk_rise_20_80_ps = $&rise_ps"
        end
        let current = 1
        meas tran current avg i(vdd) from=$&t_out2 to=$&t_out4
        if (current lt 0) & (t_out2 gt 0) & (t_out4 gt 0)
          let power_mw = -current*1.8*1e3
          echo "power_mw_n16_800mhz = $&power_mw"
        else
          echo "power_mw_n16_800mhz = failed"
        end
      end

    end
  end
end

echo "cases = $cases"
echo "miscounts = $total"
.endc

.end
