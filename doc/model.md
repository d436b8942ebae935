# Loop model

The loop model in `model/` simulates the integer-N charge-pump loop one edge at a time. It steps from event to event (a reference edge, a divided edge, the end of a PFD reset, a window edge) and never integrates the filter with a fixed step. Between two events the pump current is constant, so the filter's two states are known in closed form. The ring's phase is the integral of its tuning curve along that exact vctl trajectory, and the divider's next edge is the root of that phase reaching N cycles. It needs only numpy and scipy.

## How the loop is modelled

The filter is the series R and C1 from vctl to ground with C2 across it, and the pump current flows into vctl. With a constant current the total charge on C1 and C2 rises linearly, and the voltage across R relaxes to the current times R C1 / (C1 + C2) with the time constant R C1 C2 / (C1 + C2). Both are exact, and the tests compare them with the matrix exponential of the two-state system.

Each band has a tuning curve given as points of frequency against vctl, which must fall as vctl rises. The model joins the points with a monotone cubic (PCHIP) and continues past the ends along the end slopes. The ring's phase over an interval is a Gauss-Legendre quadrature of that curve along the closed-form vctl, and a root finder places the divided edge where the phase reaches N cycles. A change of N takes effect at the next divided edge, as in a counter that loads at its terminal count.

The PFD is a tri-state detector. A reference edge sets UP and a divided edge sets DN, and when both are set a reset of `reset_s` follows, during which further edges are lost. While UP alone is set the pump sinks I_cp from vctl, and while DN alone is set it sources I_cp, because the ring's gain is negative and a leading reference must pull vctl down. With a charge table the pump delivers, during the reset, the charge that the table gives beyond I_cp times the offset, so each compare draws exactly the table's charge. Outside the table that excess is held at its end values, which also covers the frequency detection of a loop far from lock.

The ring's frequency does not follow vctl at once, because its tail current comes from the replica bias, whose vbn settles a few nanoseconds after vctl moves. The model keeps a lagged copy of vctl that relaxes towards vctl with the time constant `lag_s`, and the ring runs at the tuning curve's frequency at `direct_share` times vctl plus (1 - `direct_share`) times the lagged copy. Because vctl is a constant, a ramp and one exponential between two events, the lagged copy is also known in closed form, and the quadrature runs along it. With `lag_s` at zero the ring follows vctl itself, as before.

The pump cannot drive vctl beyond the window, from `bottom` to `top` (vmid ± `window` unless they are given). When it pushes vctl to a window edge, vctl is held there and C1 charges towards it through R, until the pump stops pushing. While preset is on, vctl and the C1 node are held at vmid. While the PFD is disabled, it is held in reset and the pump gives no charge.

## Sign conventions

| quantity | positive means |
|---|---|
| offset in the charge table, phase error | the divided edge is later than the reference edge (the reference leads) |
| charge in the charge table | charge drawn out of vctl, so a leading reference gives positive charge and vctl falls |
| K_vco in `loop_response` | either sign is accepted, and the loop is taken as closed with negative feedback |

The charge run in `eggtap/pump.py` counts the charge into vctl (C2 times the change of vctl plus C1 times the change of the zero node, plus the charge into the ring's and replica bias's gates on vctl through their probe), which is the negative of the table's charge. You must negate it when you build the table from that run.

## Parameters

| parameter | unit | meaning |
|---|---|---|
| `icp` | A | pump current |
| `r`, `c1`, `c2` | Ohm, F | zero resistor, series capacitor and ripple capacitor, each above zero |
| `bands` | V, Hz | one pair (vctl points, frequency points) per band code, two points or more each |
| `charge` | s, C | pair (offset points, charge points) rising with the offset, or None for the ideal pump (I_cp times the offset) |
| `vmid` | V | preset level and middle of the control window |
| `window` | V | half-width of the control window that the pump can reach |
| `reset_s` | s | PFD reset pulse (0 gives the excess charge as an impulse) |
| `pfd_delay_s` | s | delay from a PFD input edge to the pump |
| `divider_delay_s` | s | delay from the ring's Nth cycle to the divided edge |
| `lag_s` | s | time constant of the ring's frequency behind vctl (0, the default, for none) |
| `direct_share` | | share of a vctl step that reaches the frequency at once, from -1 to 1 (default 0, a single pole) |
| `bottom`, `top` | V | window ends where they are measured (default vmid - `window` and vmid + `window`) |

A missing or garbled value raises `ValueError` with the name of the value. This includes a band with fewer than two points, a frequency that rises with vctl, a negative or zero capacitance, NaN, a charge table that falls with the offset, and a band code outside the table.

## Running a loop

```python
from model import LoopParameters, Loop

p = LoopParameters(icp=16e-6, r=5.5e3, c1=64e-12, c2=3e-12, bands=bands, charge=None, vmid=0.75, window=0.3)
loop = Loop(p, reference_hz=50e6, divide=16, band=3, vctl=0.75, phase_cycles=0.0)
loop.set_preset(True)
loop.set_pfd_enable(False)
edges = loop.advance(5e-6)
```

An edge that lands exactly on the previous stop time is returned by the next call, because `advance` counts the edges it has returned rather than comparing times. Reference edges are at k / `reference_hz` plus `reference_offset_s`, for every k that puts them after time zero. `phase_cycles` is the ring's phase in cycles since the last divided edge, so the first divided edge comes when it reaches N. A new loop starts with the preset off and the PFD enabled.

| call | result |
|---|---|
| `advance(t_stop)` | divided edges up to `t_stop` that no earlier call returned, as a numpy array |
| `set_band(code)`, `set_divide(n)`, `set_preset(on)`, `set_pfd_enable(on)` | act from the loop's present time |
| `vctl`, `node`, `lagged`, `time`, `frequency()` | vctl, the C1 node, the lagged copy of vctl, the present time and the ring frequency |
| `reference_edges()`, `feedback_edges()` | every edge so far |
| `phase_errors()` | divided edge less reference edge for each reference edge at least half a period old, NaN where no divided edge lies within half a period |
| `compares` | time and offset of each PFD compare |

## Small-signal response

`loop_response(icp, r, c1, c2, kvco_hz_per_v, divide, reference_hz, charge_gain=1.0, lag_s=0.0, direct_share=0.0)` gives the open-loop gain and the closed-loop transfer from reference phase to output phase. The open loop includes half a reference period of sampling delay, and K_vco is multiplied by (1 + s d tau) / (1 + s tau) for the ring's lag tau with the share d at once. `bandwidth_hz` is the highest frequency at which |H| is 3 dB below its low-frequency value, and `phase_margin_deg` is read at the open-loop unity-gain frequency. The functions `bandwidth_hz`, `phase_margin_deg` and `unity_gain_hz` take either a response or the same arguments. `response_at_lock(p, band, divide, reference_hz)` takes K_vco from the band's curve at its lock point, the charge gain from the slope of the table between the points on either side of zero offset, and the lag from `p`.

You can try a change from the command line:

```
python3 -m model --icp 16e-6 --r 5.5e3 --c1 64e-12 --c2 3e-12 --kvco -1.13e9 --divide 16 --reference 50e6 --charge-gain 1.34
```

It prints `unity_gain_mhz`, `bandwidth_mhz` and `phase_margin_deg`, and exits with status 2 and a message when a value is missing, unreadable or out of range. Near lock the PFD and pump give about 1.34 times the DC current, so pass `--charge-gain 1.34` (the default is 1.0) to match the transistors. Add `--lag 5.5e-9 --direct-share 0.6` for the ring's lag at typical; without them the ring follows vctl at once.

## Lock, phase step and relock

| function | result |
|---|---|
| `phase_step(p, band, divide, reference_hz, error_s, cycles, start_offset_hz=0.0)` | phase errors at each reference edge, starting at the lock point with the first divided edge `error_s` late, or with the ring `start_offset_hz` from the lock frequency |
| `relock_index(reference_edges, divided_edges, written_s)` | reference cycles from the edge at `written_s` until lock as `lock_index` has it (None if never), and the phase error at each reference edge from that edge on |
| `lock_index(errors)` | first reference cycle from which every later error lies within 40 ps, with 20 errors or more from it |
| `lock_vctl(p, band, divide, reference_hz)` | vctl in the window at which the band runs at N times the reference |

The model has no relock run of its own, because the chip changes the band only in BAND, with the preset on and the PFD in reset, and then locks from vmid. The relock is measured in the logic's bench instead (below, under the model bench). `relock_index` takes the nearest divided edge to each reference edge, and NaN where none lies within half a period. It refuses reference edges that are not evenly spaced, edges that are missing, not finite or do not rise, a `written_s` that lies on no reference edge, and fewer than 20 reference edges from it. The caller must give every divided edge up to half a period after the last reference edge.

With `start_offset_hz` the loop starts settled at the vctl where the band runs that far from N times the reference, so the loop must pull the ring back to the target. This is how you start the model from a transistor run whose ring does not run exactly on the fitted curve.

## Model bench

The `model` bench (`benches/model.py`, with its measurements in `eggtap/model_bench.py`) is a signoff command bench. It measures every value that the model takes at the corner and seed that signoff hands it, builds `LoopParameters` from them and runs the model. Every value comes from a short transistor run of its own block:

| value | deck | how it is measured |
|---|---|---|
| vmid | bias, PFD, pump and filter, operating point | vctl through the closed preset switch |
| window ends | bias and pump, up or dn held high, vctl swept by a DC source from 0.1 V to vdd - 0.1 V in 10 mV steps | the vctl range about vmid in which the sink (up held) and the source (dn held) each give at least 99% of their current at vmid |
| tuning curves | ring deck (bias, replica bias, ring and the phase buffers' input stages), one deck for each vctl | frequency of ring node 0 less node 4 in every band at vmid - 0.3 V, vmid and vmid + 0.3 V, with the sweep of `eggtap.characterise`, over a window of two periods of the band at the slow corner (see below) |
| lock points | ring deck, one deck for each point | for each N and each band that the search can end on, the frequency 20 mV either side of the lock point, read over four periods of the target after 27 ns, when the ring's start-up drift has settled |
| R | the filter's resistor line alone, operating point | 1 V across it |
| C1, C2 | the filter's capacitor lines alone, AC at 1 MHz | C = Im(I) / (2 pi f) for each group |
| gates on vctl | the stand-in for the ring's and replica bias's devices gated by vctl, AC at 1 MHz with vctl at vmid | C = Im(I) / (2 pi f), added to the filter's C2 to give the model's C2 |
| charge table | PFD and pump deck (`charge_run` in `eggtap/pump.py`) | net charge per reference cycle with div 30 ps ahead of ref and 30 ps and 1 ns behind it, with vctl at the lock points of N = 10 and N = 16 |
| I_cp | charge table | charge slope between the -30 ps and 1 ns points |
| reset pulse, PFD delay | PFD and pump deck, ref and div aligned, 10 ps step | overlap of UP and DN at vdd/2 at the second compare, and the mean delay from each input edge to its output |
| divider delay | divider alone at N = 16, clocked at 800 MHz through kit inverters, output on a PFD input | first output edge less the clock edge that launched it |
| ring lag, share at once | oscillator deck at the three curves' estimate of the lock points of N = 10 and N = 16 (a few millivolts from the measured point, printed), each run twice for 30 ns | frequency of each phase 0 period after a 10 mV fall of vctl at 3 ns, less the run without the fall, fitted with one pole and a share at once |

The window's ends come from the pump. Each side of the pump is a cascoded current source, and the replica amplifier holds the source equal to the sink, so at vmid the two match within 0.1%. At the bottom the sink's cascode leaves saturation, and at the top the source's cascode and the replica amplifier run out of headroom. The window ends where either side has lost 1% of its current at vmid. Within it both sides stay matched within about 2%, which a 150 ps reset pulse turns into at most 3 ps of static phase error. The model holds vctl at these ends. The ring stops short of the top (the note on the model window past the ring's range), so the tuning curves stay at vmid and 0.3 V either side, and the model carries each curve past its points along its end slopes. Every lock point is measured on the ring deck, so no bandwidth or phase margin rests on that extension.

The filter's lines are read from the loop filter subcircuit in the netlist that signoff hands the bench, and each capacitor keeps its own orientation. The charge run counts the charge into the filter on the measured C1 and C2, C2 times the change of vctl plus C1 times the change of the zero node, over the cycle after two, and the bench negates it. The count is not rescaled afterwards, because it already holds the corner's capacitors (the note on the pump's typed capacitors). Counted at vctl alone, as before, it read about a fifth high at slow (the note on the pump's charge count). The PFD and pump deck also carries a stand-in for the gates that the ring and the replica bias put on vctl, and the charge count adds the charge that its probe measures, so the table holds the pump's own charge. The load therefore enters the model once, through its C2, which is the filter's C2 plus the stand-in's capacitance measured at vmid (the note on the pump deck's vctl load). Every step of the sweep must show two edges of the ring in its measuring window, and the windows are sized to save CPU.

vmid runs first. The bench then runs in three rounds, each run of a round on its own core. The decks at vmid and at the bottom of the curves run first, side by side with the pump's compliance, the filter's and the gates' runs, and the divider's and the PFD's, on the sweep's own windows (4 ns for bands 0 to 3 and 7 ns for bands 4 to 7); each vctl's sweep runs as two decks side by side, codes 0 to 3 and 4 to 7, because a sweep waits 40 ns after each step that turns a band bit off. The top runs in the second round. Its windows hold 2.2 periods at 0.75 times the straight line through the bottom and vmid (never below a quarter of the frequency at vmid). If a band at the top still shows fewer than two edges, the top runs again on fixed windows of 6 ns (bands 0 to 3) and 12 ns (bands 4 to 7), and the bench says so. Note that a ring that fails to start at the top therefore costs two decks before the bench fails. The lock points run in the third round.

For each N from 10 to 16 the band is the one that the logic's band search ends on. The search counts divided edges over 64 reference cycles in each trial band at vmid and keeps the bit at a count of 65 or more, from code 4 in three steps. The count reads one edge low or high by where the window falls, so a band whose exact count lies between 64 and 65 can go either way, and the search can then end on two codes. `search_bands` returns every code that the search can end on, and the bench evaluates each of them. A lock point's vctl is first read from the band's curve through the three tuning points, and the points 20 mV either side of it give the lock vctl (the line through them at N times 50 MHz) and K_vco (their slope). Where the pair does not bracket the target, a second pair runs about the line's vctl, and a second miss fails that N. The pump's charge of N = 10 and N = 16 runs at their lock vctl as soon as their own tuning points are done, and the ring's lag at the curves' estimate beside those points, because its two oscillator decks would otherwise set the bench's time.

N = 11 to 15 are evaluated twice, once with the charge and lag of N = 10's lock point and once with those of N = 16's, and both results are printed, so the rows hold the worse of the two. Interpolating by vctl would not serve, because the two lock points lie in different bands and, at typical, within a few millivolts of each other, so their difference is the band's and not the control voltage's. The edge model's runs (relock, phase steps and the logic bench) take the values of N = 16's lock point.

The charge table's slope is taken over ±30 ps, the span of the pump bench's balance and of the errors after a 50 ps step. The table has no point with the feedback edge 1 ns ahead, so the model holds the excess charge at its -30 ps value for every earlier feedback edge. That drops the difference between the sink and source currents far from lock. On the typical values of an earlier run, with and without a measured -1 ns point, the model's errors after a 1 ns step differed by at most 11 ps (26 ps after a -1 ns step), and the relock counts by two cycles.

The ring's frequency still drifts by 2 to 4 MHz for about 20 ns after the kick, so the lag deck runs a second time without the step, and the step's response is the difference in phase between the two runs. The fit leaves out the first nanosecond after the kick and the period that holds the step, because the phase buffer delays the edges around it. A single pole does not describe the ring. More than half of a step reaches the frequency within the period that holds it, and a single pole leaves two to four times the residual of the fit with a share at once.

The bench prints these figures as `name = value` lines:

| figure | meaning |
|---|---|
| `bandwidth_mhz`, `phase_margin_deg` | one line each for every N from 10 to 16, every band that the search can end on, and for N = 11 to 15 each of the two measured lock points |
| `relock_cycles` | reference cycles from a write that moves the band by one code in READY at N = 16 until the phase error stays within 40 ps, from the logic's bench on this corner's values (below), one line for each change that relocks |
| `step_50ps_lock_cycles`, `step_1ns_lock_cycles` | reference cycles from a phase step at N = 16 (feedback edge late) until 20 errors in a row lie within 40 ps |
| `step_50ps_overshoot_ps`, `step_1ns_overshoot_ps` | largest error of the opposite sign after the step |
| `vmid_v`, `window_low_v`, `window_high_v`, `filter_r_kohm`, `filter_c1_pf`, `filter_c2_pf`, `vctl_load_ff`, `reset_ps`, `pfd_delay_ps`, `divider_delay_ps` | the measured values |
| `icp_ua`, `charge_gain`, `lag_ns`, `direct_share` | the measured values at each of the lock points of N = 10 and N = 16, N = 10's first |
| `model_c2_pf` | the model's C2, the filter's C2 with the gates on vctl |
| `logic_failures` | failed cases of the logic's cocotb bench (`python3 -m tests.logic.bench`) run against this corner's values |
| `cpu_s` | CPU seconds of the bench and every ngspice run it started |

Before the logic bench runs, the bench writes its values to `model_parameters.json` (the `LoopParameters` fields, each band as a pair of vctl and frequency lists) and keeps the logic bench's output in `logic_bench.log`. A crash of the logic bench or a missing `failures` line fails the bench and prints no `logic_failures`. It also writes `model_tuning.txt`, `model_charge.txt` and the phase errors of each step (`model_step_50ps.txt`, `model_step_1ns.txt`) into its run folder, for the comparison with the `loop` bench. It exits with status 1 when a simulation or a measurement fails, when an N has no lock point in its band, or when the logic bench's output holds no relock line or one that does not read. A loop that does not relock or lock after a step is an outcome of the loop, so the bench then prints no figure for it, says so, and keeps its other figures.

To run it at one corner, use a configuration that holds a `model` bench entry (command `python3 benches/model.py`, every cell):

```
signoff sim signoff/eggtap.toml model --corner typical --samples 0
```

### Relock in the logic's bench

The relock follows the chip's own sequence. The logic's case `band_override_restart` calibrates at N = 16 on the corner's values, writes the neighbouring band code (the one below the searched band where that holds 800 MHz within the window, else the one above) to BAND with the override off, and then enables the override in CONTROL. That write restarts the sequence at BAND, which makes the fourth count alone at the new code with the preset on and the PFD in reset (96 cycles), and LOCK then releases the loop from vmid. After READY the case writes the searched code back to BAND, which moves the band one code the other way. For each of the two writes the case gives `relock_index` the model's reference and divided edges from the reference edge at which the register takes the write up to READY, and logs a line such as:

```
relock at N = 16 from band 2 to band 1: 192 reference cycles from the write to lock, lock flag 417 cycles after the write
```

A loop that does not stay within 40 ps to READY gives `no relock held in the N reference cycles from the write` in place of the count. The lock flag is the logic's `lock` output. It needs four good windows of 64 cycles after LOCK is entered, so it rises at least 353 cycles after the write, and it is printed beside the count, not used. The logic bench passes these lines on, and the model bench prints `relock_cycles = N` for each change that relocked. The note on the relock sequence gives the figures at the three corners.

## Agreement with the transistors

The `loop` bench (`benches/loop.py`) compares the model with its own lock runs. It builds the model from measurements at its corner: the ring is the lock band's quadratic fit that the settling run uses, sampled at 13 points, and the pump's table (10 ps either side of lock and 1 ns behind), R, C1, C2 with the gates on vctl at the lock point, the reset pulse, the PFD delay and the ring's lag come from the functions of `eggtap/model_bench.py`. Note that the settling run's behavioural ring follows vctl at once, while the model compared with it carries the transistor ring's lag. The divider delay is left at zero, because a fixed delay only adds a fraction of a nanosecond of latency once the model starts from the measured first edge. The model starts in the lock point's band with N = 16, and its first divided edge is placed at the first measured error.

The lock point is the band that the logic's search ends on (`eggtap.characterise.lock_point`), so the transistors start from the codes that the chip would preset. Its ring is read on the transistor deck a second time, beside the ten-edge run, with the PFD held in reset, from 24 to 40 ns after the kick. The tuning points start after the same drift, but their 4 ns windows scatter by about 0.05% (0.4 MHz at 800 MHz), so this run takes a longer window. The bench prints that frequency less the fit's at the lock point as `start_difference_mhz` and `start_difference_pct`. The model is compared with the transistor edges starting that far from the lock frequency. Against the settling run it starts on the fit, because the settling run's ring is the fit itself.

| figure | compared run | edges |
|---|---|---|
| `agreement_settling_pct` | the settling run from 1 ns (transistor PFD, pump and filter around the fitted ring) | first 60 |
| `agreement_transistors_pct` | the loop deck from 1 ns, the model started at the measured frequency | all ten |
| `agreement_transistors_on_fit_pct` | the same edges, the model started on the fit, printed for comparison | all ten |
| `agreement_pct` | the larger of the two, and the bench names the run that sets it | |
| `small_step_agreement_pct` | a settling run of 60 reference cycles from a 50 ps lead | first 60 |

Each figure is the largest difference between the model's and the run's phase error at any of those edges, over the run's first error, in percent. With `--full` the bench compares the model with the whole transistor deck's first 60 edges and prints `agreement_pct` alone.

## Results

### At the lock points

These figures come from `signoff sim signoff/eggtap.toml model --corner CORNER --samples 0` at each corner on commit f9969e3, run one corner at a time on a machine that other benches shared. Each N's lock vctl and K_vco come from its tuning points 20 mV either side. For N = 11 to 15 the bandwidth and the phase margin are given with the charge and lag of N = 10's lock point first and N = 16's second. A second row for an N is the other band that the search can end on.

| corner | window (V) | lock point | I_cp (uA), charge gain | lag (ns), share at once |
|---|---|---|---|---|
| typical | 0.248 to 1.337 | N = 10, band 7, 0.794 V | 16.15, 1.165 | 5.96, 0.54 |
| typical | | N = 16, band 2, 0.789 V | 16.15, 1.165 | 5.94, 0.60 |
| slow | 0.279 to 1.242 | N = 10, band 4, 0.741 V | 13.16, 1.172 | 7.82, 0.56 |
| slow | | N = 16, band 0, 0.743 V | 13.16, 1.172 | 8.21, 0.58 |
| fast | 0.250 to 1.430 | N = 10, band 7, 1.015 V | 19.55, 1.192 | 5.41, 0.47 |
| fast | | N = 16, band 6, 0.831 V | 19.54, 1.223 | 3.89, 0.56 |

| corner | N | band | lock vctl (V) | K_vco (GHz/V) | bandwidth (MHz) | phase margin (degrees) |
|---|---|---|---|---|---|---|
| typical | 10 | 7 | 0.794 | -0.944 | 2.54 | 57.9 |
| typical | 11 | 6 | 0.787 | -1.017 | 2.49, 2.48 | 57.9, 58.1 |
| typical | 12 | 5 | 0.787 | -1.101 | 2.47, 2.46 | 57.9, 58.1 |
| typical | 13 | 4 | 0.793 | -1.200 | 2.48, 2.47 | 57.9, 58.1 |
| typical | 14 | 3 | 0.806 | -1.323 | 2.55, 2.54 | 57.9, 58.1 |
| typical | 14 | 4 | 0.752 | -1.199 | 2.29, 2.28 | 57.8, 58.0 |
| typical | 15 | 3 | 0.768 | -1.318 | 2.35, 2.35 | 57.8, 58.0 |
| typical | 16 | 2 | 0.789 | -1.466 | 2.45 | 58.1 |
| slow | 10 | 4 | 0.741 | -0.849 | 2.20 | 59.3 |
| slow | 11 | 3 | 0.748 | -0.942 | 2.23, 2.22 | 59.3, 59.3 |
| slow | 12 | 2 | 0.762 | -1.056 | 2.29, 2.29 | 59.2, 59.2 |
| slow | 13 | 1 | 0.785 | -1.205 | 2.43, 2.43 | 59.0, 59.0 |
| slow | 13 | 2 | 0.715 | -1.056 | 2.10, 2.10 | 59.4, 59.4 |
| slow | 14 | 1 | 0.744 | -1.203 | 2.23, 2.23 | 59.3, 59.3 |
| slow | 15 | 0 | 0.779 | -1.390 | 2.43, 2.43 | 59.0, 59.0 |
| slow | 16 | 0 | 0.743 | -1.391 | 2.26 | 59.3 |
| fast | 10 | 7 | 1.015 | -1.283 | 3.80 | 55.2 |
| fast | 11 | 7 | 0.977 | -1.300 | 3.46, 3.51 | 55.4, 56.2 |
| fast | 12 | 7 | 0.938 | -1.311 | 3.17, 3.21 | 55.4, 56.2 |
| fast | 13 | 7 | 0.900 | -1.320 | 2.93, 2.97 | 55.3, 56.1 |
| fast | 14 | 7 | 0.862 | -1.323 | 2.71, 2.75 | 55.1, 55.9 |
| fast | 15 | 6 | 0.866 | -1.416 | 2.71, 2.75 | 55.1, 55.9 |
| fast | 15 | 7 | 0.825 | -1.320 | 2.52, 2.56 | 54.8, 55.5 |
| fast | 16 | 6 | 0.831 | -1.408 | 2.56 | 55.5 |

The bandwidth runs from 2.28 to 2.55 MHz at typical, 2.10 to 2.43 MHz at slow and 2.52 to 3.80 MHz at fast, and the phase margin from 57.8, 59.0 and 54.8 degrees up. N = 10 at fast sets the highest bandwidth, 1.20 MHz below 5 MHz, N = 13 in band 2 at slow the lowest, 0.90 MHz above 1.2 MHz, and N = 15 in band 7 at fast, with N = 10's lag, the smallest phase margin, 54.75 degrees. With N = 16's charge and lag in place of its own, N = 10 at fast would give 3.86 MHz and 56.1 degrees, and without any lag 3.65 MHz and 57.4 degrees. Every fourth count lay within the logic's limits of 48 to 104 (64.2 to 70.7 at typical, 64.0 to 72.3 at slow, 64.7 to 97.0 at fast), the logic bench passed every case at every corner, and relock took 60 and 89, 107, and 68 and 72 reference cycles.

The pump's charge at the two lock points agrees within 0.5% at typical and slow. At fast, N = 10's lock point at 1.015 V moves the charge at -30 ps from -0.720 to -0.660 fC, so the balance shifts there while the slope changes by 2.5%. The ring's lag grows with vctl at fast, from 3.89 ns at 0.831 V to 5.41 ns at 1.015 V, so at fast N = 11 to 15, which lock between the two, take N = 10's longer lag for their lower margin.

| corner | CPU (s) | wall time (s) |
|---|---|---|
| typical | 887 | 438 |
| slow | 812 | 584 |
| fast | 1148 | 609 |

The planted zero-resistor fault (`tests/faults/zero_resistor_tenth.patch`), applied to a copy of commit 8ab66ec, whose bench code is that of f9969e3, and run at typical alone, gave a phase margin of 5.78 to 6.17 degrees, so `phase_margin` fails as it must. Its bandwidth was 1.22 to 1.29 MHz, the loop did not relock within 300 cycles (`relock_cycles = 301`), and the run took 997 s of CPU and 7.5 minutes.

The wall times run from the first to the last file of each run folder, while the machine's load average lay between 17 and 40 on its eight cores. The pump's compliance sweep costs 50 to 136 s of CPU, the tuning at the lock points 140 to 174 s, and the charge and lag at each of the two lock points 181 to 292 s.

### Typical corner on transistors

These figures come from one run of the `model` bench at the typical corner without mismatch (`build/model/run11`, the cell schematics in the work tree at 16:59, which other work was still changing). The measured values were vmid 0.750 V, R 5.500 kOhm, C1 63.98 pF, C2 3.001 pF, I_cp 16.37 uA (the slope from -10 ps to 1 ns), a charge slope of 1.20 times I_cp between ±10 ps, a 153.8 ps reset pulse, 168.7 ps of PFD delay and 530 ps of divider delay. Band 2 holds 800 MHz at vctl 0.790 V.

| N | band | lock vctl (V) | K_vco (GHz/V) | unity gain (MHz) | bandwidth (MHz) | phase margin (degrees) |
|---|---|---|---|---|---|---|
| 10 | 7 | 0.795 | -0.923 | 1.558 | 2.522 | 59.43 |
| 11 | 6 | 0.788 | -0.994 | 1.529 | 2.465 | 59.40 |
| 12 | 5 | 0.788 | -1.077 | 1.520 | 2.448 | 59.39 |
| 13 | 4 | 0.794 | -1.176 | 1.530 | 2.467 | 59.41 |
| 14 | 4 | 0.752 | -1.174 | 1.429 | 2.278 | 59.24 |
| 15 | 3 | 0.769 | -1.287 | 1.459 | 2.334 | 59.30 |
| 16 | 2 | 0.790 | -1.432 | 1.516 | 2.440 | 59.39 |

At N = 16, with the closed-loop band switch that the model then ran, the loop relocked in 61 reference cycles after a change from band 2 to band 1, and in 89 after a change to band 3. From a 1 ns step it locked in 46 cycles with 196 ps of overshoot, and from a 50 ps step in 2 cycles with 8.5 ps of overshoot. The logic bench passed all 17 of its cases on these values (`logic_failures = 0`).

The run took 734 s of CPU while another ngspice run shared the machine: 475 s for the three tuning decks (about 160, 130 and 190 s of wall time at vmid, the bottom and the top), 124 s for the three pump runs, about 30 s for the PFD, divider and filter runs and 104 s for the logic bench. An earlier run with four pump runs, fixed windows and the former phase buffer took 976 s without the logic bench. The sweep's 3 ns of settling after each of the 24 band steps is a fixed part of the tuning decks' cost.

### Agreement at the typical corner

The `loop` bench ran at the typical corner (`build/model/loop1`, cells at 16:26) up to the transistor comparison, where the model ran one edge short and the bench stopped. The model's tail of the bench was then run again by hand on that run's measured edges and cells (`build/model/loop1_hand`), with the corrected edge count. The model's values there were I_cp 16.38 uA, a near-lock gain of 1.189, a 154 ps reset pulse and 169 ps of PFD delay, on band 3 from vctl 0.730 V.

| figure | value (%) | largest difference |
|---|---|---|
| `agreement_settling_pct` | 1.8 | 18.4 ps at edge 2, from 1010.9 ps |
| `agreement_transistors_pct` | 13.0 | 130.5 ps at edge 10, from 1005.3 ps |
| `agreement_pct` | 13.0 | set by the transistor edges |
| `small_step_agreement_pct` | 11.1 | 7.2 ps at edge 51, from 64.3 ps |

The transistor edges fall faster than both the settling run and the model. After the 50 ps step the settling run creeps to a steady error of about 6.8 ps, while the model's charge table balances at about 0.7 ps, and that offset sets the small-step figure.

### With the ring's lag

The runs below carry the ring's lag, which each bench measured at its own lock point (commit 052f5d0 with this model, `build/model4/model_slow`, `model_typical`, `model_fast` and `loop_slow` in a clean clone). The figures without the lag come from the same runs' values with the lag set to zero, and they equal those of the CI runs of commit 3c9c6b1. The lag costs 0.9 to 2.0 degrees of phase margin and raises the bandwidth by 1.5% to 4%. The logic bench passed all 17 cases at every corner.

| corner | lag (ns) | share at once | bandwidth (MHz) | phase margin (degrees) | without the lag (degrees) | relock, closed-loop band switch (cycles) | lag runs (s of CPU) |
|---|---|---|---|---|---|---|---|
| slow | 7.82 | 0.58 | 2.572 to 2.956 | 58.01 to 58.86 | 59.99 to 60.63 | 95 | 94 |
| typical | 6.21 | 0.61 | 2.333 to 2.589 | 58.00 to 58.09 | 59.24 to 59.43 | 61, 88 | 119 |
| fast | 3.86 | 0.56 | 2.365 to 3.676 | 55.03 to 56.23 | 55.94 to 57.45 | 67, 71 | 180 |

The `loop` bench at slow measured 8.16 ns with 0.58 at once and still misses its row. The model differs from the transistor edges by 22.8% of the 1 ns start (23.6% without the lag on the same edges) and from the settling run by 9.3% (9.4%), and the small step agrees within 8.1%. The lag runs added 119 s to the bench's 1185 s of CPU. On the edges of the CI `loop` runs, the model with the lag measured by hand at their lock points moves from 12.5% to 12.3% at typical and from 2.7% to 2.3% at fast. Most of what remains at slow comes from the ring's starting frequency, which settles about 1.7 MHz below the tuning fit at the starting vctl (see `doc/notes/model-replica-bias-lag.md`).

### Test loop

The figures below use the test's tuning curves (eight bands 12% apart, band 3 at 800 MHz at vmid, K_vco -1.13 GHz/V there) and the typical filter values (16 uA, 5.5 kOhm, 64 pF, 3 pF, 150 ps reset, no PFD or divider delay). The charge table has 1.34 times I_cp at ±20 ps and 1.01 times at ±1 ns. They come from the small-signal functions and from `phase_step` at N = 16 and 50 MHz, and the relock figures from the closed-loop band switch that the model ran before the relock moved to the logic's bench.

| figure | ideal pump | charge table |
|---|---|---|
| unity-gain frequency (MHz) | 1.027 | 1.326 |
| closed-loop bandwidth (MHz) | 1.582 | 2.091 |
| phase margin (degrees) | 56.7 | 58.9 |
| phase margin with R at a tenth (degrees) | 5.5 | 6.4 |
| lock from 1 ns (reference cycles) | 53 | 51 |
| largest error after lock (ps) | 36.3 | 37.9 |
| relock from band 3 to 2, and to 4 (reference cycles) | 92, 129 | 91, 122 |

A run of 150 reference cycles takes about 0.4 s of CPU, and 2,000 cycles out of band at 150 MHz or 15 MHz take 3 to 5 s.

## What the model leaves out

The model has no noise, so it gives no jitter. The pump's mismatch and static phase error enter only through the charge table. The preset switch is ideal. vctl is held at the window edges instead of following the pump's falling output resistance. The phase buffers' trim curves and the duty detector are not modelled yet. The ring's lag is one pole with a share at once, and at the slow corner a tail of a few percent of a vctl step still settles after the 27 ns that the fit sees.

## Tests

`tests/test_model.py` runs in about 8 s with `python3 -m pytest -q tests/test_model.py`. It checks the small-signal response against the hand formulas of a type-II loop, the sampling delay, the typical loop's figures and the zero-resistor fault. It also checks the filter against the matrix exponential, divided edges at a constant frequency, an edge that lands exactly on a stop time, lock from 1 ns and the sign of the correction, a start off the lock frequency (the drift of each edge with the pump off, and its sign in the closed loop), the charge of each compare, the window edges, preset and PFD enable, acquisition from 30% low, garbled inputs and the command line.

The lag tests compare the lagged copy of vctl with the matrix exponential of the three-state system (also at a lag equal to the filter's time constant), step vctl with the pump off and check the frequency and every divided edge against the closed form, check that a small lag costs 360 times the unity-gain frequency times the lag in degrees of phase margin, and check that the default of no lag leaves every edge as it was.

`tests/test_relock.py` runs in about 2 s. It gives `relock_index` drawn edges with known answers: a loop 3 ns off both ways after the write, 41 ps off at the edge before the relock and 39.9 ps from it, which must give exactly 130 cycles (and 120 and 150 with the write or the relock moved), the same with every error's sign flipped, a second divided edge 0.4 of a period either side, a relock that drifts out and slips again (no relock), a slip of a few cycles and a second relock (the second counts), a loop at 792 MHz that never relocks, and the model held in BAND for 96 cycles from the write, which must not relock before its release. Missing, empty, unevenly spaced, falling, non-finite and two-dimensional edges, divided edges given as reference edges, a write time off the reference edges or past them, and fewer than 20 edges after it are refused. It also reads the logic bench's relock lines back in order, refuses garbled ones, and checks that the model bench prints a figure for each relock, none for a change that does not relock, and fails on output with no relock line.

`tests/test_model_bench.py` runs in about 2 s and needs no simulation. It checks the band codes that the search can end on, at targets where a count reads either way, at the table's ends and at a target equal to a band's frequency, and the charge table's sign and I_cp. A charge count through `measure_charge` on drawn tables with C1 and C2 of the slow and fast corners must give the drawn charge, so a second scaling by the capacitors shows as 12%. It also checks the tuning windows, the quadratic fit of the lock band that the `loop` bench gives the model, the parameter file read back by the logic bench's loader, the failure count of the logic bench (a crash is never zero), the grouping of the filter's device lines, the PFD's reset pulse and delay, the divider's launch delay and the lag fit on drawn waveforms with known answers, and that garbled band tables, charge tables, netlists and waveforms are refused.

`tests/test_lock_points.py` needs no simulation. It checks the window's ends on drawn sweeps whose sink and source knees lie at known voltages, with the failing side in both orders, and refuses a pump whose side pulls the wrong way, a sweep that never shows the compliance and garbled sweeps. It checks the lock point's line and slope, the second pair of tuning points about the line when the first misses the target and the failure when the second misses too, the charge gain over ±30 ps and I_cp to 1 ns, and that measured window ends reach the logic bench's loader.

`tests/test_lock_response.py` compares the edge model's errors after a 50 ps step at N = 10 (band 7) and N = 16 (band 3) with the linear loop of `response_at_lock`, on values like the typical corner's (a near-lock charge gain of 1.2, a 6 ns lag with 0.6 at once, the PFD and divider delays). The linear error comes from the cosine transform of the error transfer, which a test checks against the closed form of a second-order loop. Because the linear loop carries the sampling as half a reference period of delay, each edge is compared with the linear error half a period after it. The two differ by less than 6% of the step, and with the linear loop's gain doubled or halved by more than 20%.
