Design review
=============

The plan was reviewed before design work by passes that had no part in it. They worked concrete cases by hand and reported faults with a failing case each. The table keeps every finding, its fix, and the test or run that covers it. A row whose test is not built yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The planned filter with half a reference period of delay gives a closed-loop bandwidth of 1.55 to 1.9 times the crossover, so a 3.2 MHz crossover reaches 6.1 MHz and about 50 degrees.
     - high
     - Crossover 1.5 MHz nominal with I_cp of 16 uA, bandwidth read from the closed-loop response.
     - Bench ``model`` prints bandwidth and phase margin at every N and corner; ``tests/test_model.py`` checks the -3 dB point of a loop with a known answer.
   * - DR-2
     - A constant-gm pump current makes I_cp·R scale as 1/(µR), so the bandwidth reaches 5.4 to 5.9 MHz at the slow corner.
     - high
     - I_cp = k·v_ref/R_b with R_b of res_high_po like the filter's R.
     - Bench ``pump`` prints ``icp_r_v`` at each corner.
   * - DR-3
     - pfet_01v8 loads (threshold about 1 V) leave 0.1 to 0.2 V of overdrive at 1.71 V, so K_vco reaches 4 to 8 GHz/V and the spur misses.
     - high
     - pfet_01v8_lvt loads, vmid from a matched diode-connected load at about 0.45 V overdrive.
     - Bench ``osc`` prints f and K_vco at vmid for every band; bench ``pump`` prints ``spur_dbc`` with the measured gain.
   * - DR-4
     - The ring's gain is negative, so a PFD and pump of the usual sense form positive feedback and nothing locks.
     - high
     - A leading reference pulls vctl down. UP drives the pump's NMOS sink.
     - Benches ``pump`` and ``loop`` print ``correction_sign`` with the reference 1 ns ahead; the lock run itself.
   * - DR-5
     - With the PFD running during the band search, the pump fights the preset and every band reads 64 counts.
     - high
     - The PFD has ``en`` and is held in reset until the preset is released. vmid is buffered.
     - The PFD's ``en`` is in the PFD testbench. A band-search run on transistors is not built yet (it needs the logic).
   * - DR-6
     - Three binary steps never count code 0, so a target beyond the fastest band sets no ``band_fail``, and LOCK has no time-out.
     - high
     - A fourth count at the final code, and a time-out of 32 windows into FAIL.
     - cocotb cases ``out_of_bands_high``, ``out_of_bands_low``, ``lock_never_comes_once`` and ``lock_never_comes_retry`` in bench ``logic``, and the same bench against each corner's model in bench ``model``.
   * - DR-7
     - Changing N from 16 to 10 while locked keeps the old band, and the bandwidth reaches 7.2 MHz with 44 degrees at slow.
     - medium
     - A write of N or of the band override outside RESET restarts at BAND.
     - cocotb case ``divide_written_in_ready``.
   * - DR-8
     - In lock the divided edge sits within 40 ps of the reference edge that closes each window, so counts of 63 or 65 raise false loss of lock.
     - medium
     - A window is in lock at 64 ± 1.
     - cocotb cases ``divided_edge_on_reference``, ``divided_edge_late`` and ``divided_edge_early``.
   * - DR-9
     - A single-pole duty averager needs 110 to 225 ns, so a trim search takes about an hour of transient per sample.
     - medium
     - The detector decides within 70 ns, and each pair's search runs as its own transient.
     - Duty detector testbench prints the decision time; bench ``duty`` measures the detector's step response at each reference edge.
   * - DR-10
     - The CI budget was undercounted at 300 core-minutes.
     - medium
     - ``model`` and ``loop`` are separate benches of one script; the first timed run restates the budget.
     - The CPU seconds of each run are printed by ``loop``, ``osc`` and ``pump`` and recorded in the README. The whole transistor deck needs about 2.3 s of CPU a simulated nanosecond, so ``loop`` uses the two-run form at every corner.
   * - DR-11
     - A pair's duty is the sum of its four intervals, so ±1% duty after trim allows 12.5 ps of spacing error.
     - medium
     - Duty after trim budgeted at ±0.5%, with a differential detector.
     - Bench ``duty`` prints ``trimmed_spacing_error_ps`` beside the trimmed duty.
   * - DR-12
     - Benches without replica_bias or bias feed the ring's vbn or a bias current from an ideal source.
     - medium
     - replica_bias and bias in every bench that needs them.
     - The cell list of each bench in ``signoff/eggtap.toml``; no bench feeds an inner port from a source.
   * - DR-13
     - About 140 flip-flops come to 0.43 mW against the logic's 0.5 mW.
     - medium
     - Shared counters and clock-gated static registers.
     - Bench ``flow`` prints ``power_mw``. Not built yet.
   * - DR-14
     - At 2 ps rms random, 3 ps of systematic error on one interval drops the yield of 80 intervals within 8 ps from 99.5% to 88%.
     - medium
     - 1.7 ps rms random, at most 2.5 ps systematic, drawn ring nodes within 1 fF.
     - The layout script's node-capacitance check and ``phases`` on the extracted ring. Not built yet.
   * - DR-15
     - ``n[3:0]`` cannot hold 16.
     - medium
     - ``nsel[2:0]`` = N − 10.
     - Divider testbench counts every ratio 10 to 16; bench ``divider`` is not built yet.

Second review
-------------

A second reading of the plan and the specification found three more cases, with nothing simulated. Each was then run on the cells as far as they exist.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or finding
     - Test or run
   * - R2-1
     - A band found at -40 C is held while the die heats to 125 C. If f followed mobility times overdrive, vctl would leave the window and the bandwidth would fall below 1.2 MHz, or pass 5 MHz when cooling.
     - medium
     - At typical the held band stays 0.198 V inside the window and the bandwidth estimate keeps 8% above 1.2 MHz when heating, because the bias cell holds the overdrive at vmid and I_cp·R. The hot ring's gain, not the held band, sets the low bandwidth. The slow corner is not run yet.
     - ``benches/dev/temperature_hold.sp``; the note on one band from -40 C to 125 C. The slow-corner run and the model's bandwidth with a held band are on the pending list.
   * - R2-2
     - A lock window of 64 ± 1 accepts a loop that slips a cycle every 2 µs (792 MHz at N = 16), so lock stays high without phase lock.
     - high
     - The lock detector keeps a running difference of divided edges and reference cycles from the first good window and declares loss of lock outside ±1 (the logic guide, lock detector).
     - cocotb cases ``slipping_from_start``, ``slipping_in_ready_held`` and ``slipping_in_ready_recal``.
   * - R2-3
     - Trim encoding and detector polarity were undefined, so a sign-and-magnitude corrector under a two's-complement search ends near 45.8% while both block benches pass.
     - high
     - Two's complement, positive raises phase k's duty, ``cmp`` = 1 means phase k is above 50% and the code must go down (phase buffer and duty detector guides, logic guide).
     - ``benches/dev/trim_polarity.sp`` runs the signed search on both cells (first cut: final codes -5 and +4 from 51.5% and 48.5% inputs). Bench ``duty`` runs the RTL's own search on the measured trim curves.

Third review
------------

After the first loop locked at three corners, the cells, the benches and the plans for the logic and the model were read again, with two runs at typical (six mismatch seeds of the ring and first-stage buffers, and a probed pump), and the revised plan was read once more by a pass that had no part in it (R3-12 to R3-16). The status column of each row says what the named test or run shows today. The figures of the benches are in the README's results table with their runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - Each first-stage buffer made its rising edge with a mirror current slewing a single-ended node, so six seeds gave 37 ps rms and 92 ps worst interval error against ±8 ps.
     - blocker
     - Both edges of every phase from a differential stage, four stages each driving a complementary pair.
     - Bench ``phases`` prints ``first_stage_spacing_error_ps`` over ten samples. Not met yet: the phase spacing row is pending with its attempts.
   * - R3-2
     - The ring's lvt loads (W 1.68, L 0.35) gave 2.5 ps rms at the ring nodes alone, over the whole chain's 1.7 ps budget.
     - high
     - The delay cell scaled four times in width and current within the ring's power share.
     - Bench ``phases`` prints ``ring_spacing_error_ps`` over ten samples.
   * - R3-3
     - A duty shift common to both outputs of a pair is invisible to a differential detector, and the trim step drifted from 0.22% to 0.44% over the corners.
     - high
     - A common trim on each pair, a single-ended detector mode against a 50% reference, trim legs biased from the bias cell, and a rounding comparison at the end of each search.
     - Bench ``duty`` over ten samples and the project's row ``duty_cycle_corners`` at three corners.
   * - R3-4
     - Both pfet source switches were off at the 0.9 V crossing, so the source gave about 16 ps less charge than the sink at every vctl.
     - high
     - A skewed inverter in front of each switch gate inside the pump, so each pair of switches overlaps at the crossing, and lvt source switches.
     - Bench ``pump`` across the window at three corners (``static_phase_error``).
   * - R3-5
     - The source mirror (lvt 16/0.5) gave about 7% current error and a spread of about 9.5 ps under mismatch.
     - high
     - Source mirror and its replica at L = 2 µm, the dummy buffer's loads moved out of triode.
     - ``static_phase_error_mismatch`` over ten samples in bench ``pump``.
   * - R3-6
     - A model fed DC currents puts the loop gain about 25% low, because the PFD and pump give more charge than the offset near lock.
     - high
     - The model takes the pump's charge against the offset from the pump's own runs.
     - Bench ``model`` prints ``charge_gain``; bench ``loop`` compares the model with the transistors.
   * - R3-7
     - ``cmp`` read on the edge that makes it catches either decision, and a pair at 52.4% ends at code -9.
     - medium
     - ``cmp`` is read at the third reference edge after a change.
     - ``tests/logic/test_trim_search.py`` with the second-edge patch; bench ``duty`` forms ``cmp`` from the measured step response.
   * - R3-8
     - A refused write of N restarted the sequence and dropped lock.
     - medium
     - Only an accepted write that changes N or the band override restarts.
     - cocotb case ``refused_divide_write`` in bench ``logic``.
   * - R3-9
     - No allowed N runs out of bands at 50 MHz, and a wrapping band counter reads a far band as near.
     - medium
     - The model takes the reference frequency, and the band counter saturates.
     - cocotb cases ``out_of_bands_high`` (150 MHz, N = 16) and ``out_of_bands_low`` (15 MHz, N = 10).
   * - R3-10
     - Without ``auto_recal`` nothing recovers after a loss of lock.
     - medium
     - The running difference restarts after a loss and lock rises after four good windows.
     - cocotb cases ``lost_edges_held`` and ``lost_edges_recal``.
   * - R3-11
     - The benches of the specification needed about 67,000 CPU seconds, more than CI's 120 minutes on 8 cores.
     - high
     - Sampler loads cut to their clock-input devices, oscillator decks with only the blocks that their rows rest on, the duty search on measured curves.
     - ``make sampler-load`` compares the cut load with the full flip-flops; the README records each bench's CPU and CI's wall time.
   * - R3-12
     - A common trim made before the balance trim turns a pair's difference into a common error (52.2% and 47.8% end at 47.8%).
     - high
     - The balance trim runs first, then the common trim of one output.
     - cocotb case ``trim_on_curves`` and the trim tool's tests; bench ``duty``.
   * - R3-13
     - A plain vdd/2 divider sits 11 to 23 mV from where an exact 50% phase averages, because the mux gate passes each level through one device.
     - medium
     - A reference that copies the mux gate's pfet and nfet from the rails into the averager.
     - ``benches/dev/trim_reference.sp`` at three corners; bench ``duty`` measures the trip of each mode.
   * - R3-14
     - Confirming each decision of the trim search on transistors passes 20 minutes a run.
     - high
     - Each sample measures the curves, the detector and the trimmed phases in short runs; the decisions are confirmed once outside CI.
     - The README's CPU record of bench ``duty``.
   * - R3-15
     - Re-arming the running difference makes a loop slipping at 792 MHz read as locked three windows in seven.
     - high
     - After a loss the difference restarts at zero and lock rises only after four windows within ±1.
     - cocotb cases ``slipping_from_start``, ``slipping_in_ready_held`` and ``slipping_in_ready_recal``.
   * - R3-16
     - A duty bench built on settled decisions cannot see when ``cmp`` is read.
     - medium
     - ``cmp`` is formed in Icarus from the detector's measured step response at the edge where the RTL reads it.
     - ``tests/logic/test_trim_search.py`` applies the second-edge patch to a copy of the RTL and needs the search to end more than one code away.

Findings of the first CI run of the third review's design
---------------------------------------------------------

The CI run of commit 3c9c6b1 ran every bench of the third review at three corners and over the mismatch samples. It failed on one planted fault and took 107 minutes. The cases below come from its logs, and each was run again after its fix as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or finding
     - Test or run
   * - R4-1
     - With the zero resistor at a tenth, the model bench found no relock and exited with an error, so signoff read no phase margin and the fault was not caught.
     - high
     - The model bench keeps its other figures when a loop does not relock. The relock now comes from the logic's bench, which prints no figure for a change that does not relock (R7-13).
     - Fault ``zero_resistor_tenth``: the model bench at typical on the patched copy gives 6.55 to 6.87 degrees against 50.
   * - R4-2
     - The band search's upper reach of 96 counts (1.5 times the target) refused band 7 for N = 10 at fast, which needs 1.52 times, so ``divide_written_in_ready`` ended in FAIL.
     - medium
     - The upper reach is 112 counts, within the 1.92 times that the control window gives at the worst corner (the note on the band search's reach).
     - Bench ``model`` runs the logic's bench against each corner's model (``calibration``).
   * - R4-3
     - The ring follows vctl with a lag of 4 to 8 ns through the replica bias, which the model left out.
     - medium
     - The model takes the lag and the share that arrives at once, measured at each corner's lock point by the model and loop benches (the note on the ring's lag).
     - Bench ``model`` (phase margin at least 55.0 degrees with the lag) and bench ``loop`` (``model_agreement``).
   * - R4-4
     - The lock point's tuning points were read 5 to 9 ns after the kick, while the ring still drifts by 2 to 4 MHz, so the loop bench's transistor run started 1.5 MHz from where the settling run and the model started at slow.
     - medium
     - The loop bench reads its three tuning points after 24 ns.
     - Bench ``loop`` at slow (``model_agreement``).
   * - R4-5
     - The trim curves were read 3 ns after a code step inside one transient and showed a third of the settled slope, and below code 0 the sign leg fought up to fifteen units, so a sample ended at 47.3% after its search.
     - high
     - Trim legs that never oppose, and curve decks that hold their codes from their own operating points (the phase buffer's and the detector's notes).
     - Bench ``duty`` over ten samples and the project's row ``duty_cycle_corners``.
   * - R4-6
     - The CI run took 107 minutes against 60, and the loop bench ran 24 to 34 minutes.
     - high
     - The band search starts at the band found before and widens one code at a time, the tuning points run beside it, the loop's transistor edges run beside its settling runs, power is run at typical only, the pump's samples run the window's ends and middle, and the duty bench's decks are shorter.
     - The README records each bench's CPU and CI's wall time.

Findings of the CI runs of the fourth review's design
-----------------------------------------------------

The CI runs of commits d204aa6 and 20ef125 met every row of the fourth review's design but phase spacing, and took 81 minutes against 60. The cases below come from their tables and logs, and each was run again after its fix as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or finding
     - Test or run
   * - R5-1
     - The pump's charge was counted as the change of vctl times C1 + C2, while the charge on C2 reaches C1 only through R. Each cycle's count fell by about 0.55 a cycle at slow, so the mean of cycles 4 to 7 read the pump current 21% high, and the model's bandwidth at slow with it; the zero of the static phase error moved by at most 0.2 ps (the note on the pump's charge count).
     - medium
     - The charge is counted on both capacitors, C2 times the change of vctl plus C1 times the change of the zero node, which holds from the first cycle; the runs measure one cycle after two, which gave every zero within 0.004 ps and every pump current within 0.8% of two cycles after two over the 66 balances of the CI run of commit 068342e.
     - ``tests/test_model_bench.py`` (a known charge on both capacitors, both signs, a missing zero node); benches ``pump`` and ``model`` at three corners in CI.
   * - R5-2
     - Every bench ran its independent decks side by side, so about twenty ngspice runs shared eight cores, the loop bench ran 23 minutes at fast, and the planted faults took 20 minutes (the note on bench decks outnumbering the cores).
     - high
     - The model bench in two rounds (R5-4); the pump's window points, the loop's settling, power and model runs and the duty detector's run beside the decks that need the lock point; a band search from a pair of bands with a single tuning point for the benches that need no settled start; pump runs of one cycle after two (R5-1); the logic's cases in four Icarus runs at once. Machine-wide slots for the decks, one a core, were tried and taken out, because they starved the chains of single decks (the note); at most 20 decks now run at once on the machine, a bound for its memory, after 96 decks at once ran it out of memory (the note on the off plates' CPU). Every deck runs at a niceness 10 above its bench, apart from the loop bench's chain to its ten-edge run (the note on the loop deck), the loop bench's side jobs and the model bench's decks.
     - The README records each bench's CPU and wall time and CI's wall time from one CI run; in the CI run of commit 2be817e no bench run passed 713 s and the whole run took 37 minutes, and in that of commit a3ee7e4, with the plate resistors, the loop bench at fast took 1227 s and the whole run 66 minutes (pending, ``finding_ci_wall_time``).
   * - R5-3
     - The kit cells and the bench loads were rewritten by each deck as it was built, and a deck started beside another read them half written and failed with an unknown subcircuit (``signoff sim`` of the model bench at fast on commit 7296153).
     - medium
     - Each such file is written whole to a scratch name and renamed, and left alone when it already holds the same text.
     - ``tests/test_ngspice.py``; the model bench at fast on commit 7a1d374.
   * - R5-4
     - The model measured the pump, the PFD and the ring's lag at the N = 16 lock point, which needs the top of the window, so the bench ran three rounds one after another.
     - low
     - They are measured at vmid, at most one band step (about 60 mV) below the N = 16 lock point, in the band that N = 16 locks in; the bench runs two rounds. At slow the phase margin moved by at most 0.04 degrees and the bandwidth by at most 0.1% (commits 5cebf42 and 7296153), and at fast by at most 0.02 degrees and 0.4% (commits 287ff52 and 7a1d374).
     - Bench ``model`` at three corners in CI (``bandwidth``, ``phase_margin``, ``calibration``).

Findings of the CI run of commit e95ff0a
----------------------------------------

The CI run of commit e95ff0a took 84 minutes against 60, and the loop and model benches passed 20 minutes of wall time. The cases below come from its tables and run folders and from runs of single decks taken from them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or finding
     - Test or run
   * - R6-1
     - Every tuning curve, band search and ring-lag run used the oscillator deck, whose phase buffers and phase loads took about nine tenths of its CPU while the ring's frequency rests on the ring, its replica bias and the phase buffers' input stage (176 s against 23 s for a band sweep at typical; the note on the ring deck).
     - high
     - The ring deck: bias, replica bias, ring and each phase buffer's input stage, read from its netlist, for every tuning curve and band search. The loop's settled lock point is moved to the oscillator deck by one settled run there, and the ring's lag is read at phase 0, which the divider sees (on the ring's nodes it came out 4.40 against 3.87 ns at fast), on the ring deck with pair 0's whole phase buffer and its loads.
     - ``tests/test_loads.py``, ``tests/test_oscillator.py``; row ``ring_deck`` (bands 0 and 7 at vmid on both decks at a 5 ps step, at most 0.2%) at three corners in CI.
   * - R6-2
     - At about 1.6 GHz the 25 ps step of the sweeps reads the ring 0.6 to 0.9% below a 5 ps step, by an amount that depends on how many nodes set the steps: 0.31% between the ring deck and the oscillator deck there, against 0.04% at vmid.
     - low
     - Recorded; the rows that the curves feed (range, overlap, K_vco, the model's bandwidth) have margins far larger. The loop's transistor run starts from the oscillator deck's settled point. The comparison of the two decks runs at a 5 ps step: at 25 ps it read 0.258% at fast in the CI run of commit 27817bb and failed its row.
     - Single decks of band 0 at vmid - 0.3 V at typical, 25 ps and 5 ps steps (the note on the ring deck); row ``ring_deck``.
   * - R6-3
     - A mismatch sample draws each device's deviation in the order that the devices are built, so a deck with other blocks ahead of the ring holds another sample of the ring: the first ring deck, without the bias cell, put sample 1 of the phases bench at 793.2 MHz instead of 798.3 MHz.
     - medium
     - The ring deck builds the bias cell, the replica bias and the ring in the oscillator deck's order, and every stand-in after them.
     - ``tests/test_oscillator.py`` (order of the blocks up to the ring); the phases bench, samples 1 and 2, at 798.85 and 800.31 MHz.
   * - R6-4
     - The pump's runs went on for a whole reference period after the edge that closes the measured cycle.
     - low
     - They stop 1 ns after it. The window's static phase errors at typical came out the same to 0.01 ps.
     - The pump bench at typical (``signoff sim``), then at three corners and ten samples in CI.
   * - R6-5
     - The loop bench ran its whole-deck pre-run only after the settled tuning points, and up to nine decks beside its whole-deck run, which sets the bench's time; each whole-deck run also found its operating point through gmin stepping (about 70 s of CPU at fast).
     - medium
     - The pre-run starts at the ring deck's settled lock point, beside the oscillator deck's one settled run, which scales the ring deck's tuning points; the side runs go four at a time, the model's values one after another; the main run takes the pre-run's initial solution as guesses for its operating point, which halves that point's CPU and ends on the same solution.
     - ``tests/test_ngspice.py`` (reading the initial solution); the loop bench at fast, then at three corners in CI.
   * - R6-6
     - The ten transistor edges ran on the whole chip, 190 ns on one core (1053 s of CPU at fast with the pre-run in the CI run of commit e95ff0a), while the detector, held off in every loop run, and the lanes' loads behind the phase buffers take part in none of the loop bench's rows.
     - medium
     - The loop deck: the chip with the detector cut to its devices on the phase pins and a stand-in for its bias input, and the lanes' clock-input devices lumped into one instance of m = 4 on each phase. ``make lock-full`` keeps the whole chip and the power run the full flip-flops. At fast the ten-edge run and its pre-run took 848 s of CPU against 1070 s on the whole chip in the same conditions, with the model's agreement at 5.0% against 4.4% (the note on the loop deck).
     - The loop bench at fast on both decks (``signoff sim``), then at three corners in CI.

Review of the phases, the model and the logic as built
-------------------------------------------------------

The cells, benches, model and logic of the phase path were read again with a few single-threaded runs: a nominal oscillator deck at 800 MHz, the logic's bench with added cases, the measurement code fed synthetic inputs, small decks through the project's ngspice wrapper, and two layout prototypes through Magic and the kit's KLayout deck. Rows whose fix belongs to later work name that work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7-1
     - An accepted write of N or of the band override in BAND was ignored, because the band was set up only on entry from another state while ``nsel`` changed at once. N = 10 written during the second count of a search from N = 16 ended on band 3 instead of 4, N = 16 written during a search from N = 10 ended in FAIL, and the override of code 1 enabled in BAND ended on the searched band 2.
     - high
     - An ``enter_band`` term (a restart in BAND, or BIAS to BAND) restarts the timer and sets up the band.
     - Cases ``divide_ten_written_in_band``, ``divide_sixteen_written_in_band`` and ``band_override_enabled_in_band`` of bench ``logic``, which fail on the former RTL.
   * - R7-2
     - The loop bench never checked that lock was held. A settling run within 40 ps from cycle 47 to 79 that then drifted away printed ``lock_cycles = 47``, and the agreement then averaged fewer than 60 edges without saying so.
     - high
     - Lock is the first cycle from which every later error stays within 40 ps, with 20 cycles or more after it, in one ``lock_index`` that the model and the bench share. Every run must give its full count of edges (131 for the settling run, 61 for the 50 ps run, 10 for the transistor edges, 130 for the whole deck), and each comparison refuses fewer edges than it is made over (60, or all ten transistor edges).
     - ``tests/test_loop.py`` (a run that locks, holds and drifts gets no lock figure; each run and each comparison one edge short is refused; unequal differences in both orders), ``tests/test_waveform.py``; the loop bench at fast on commit ca52971 (``signoff sim``: lock 39 cycles, agreement 2.4%, small step 14.2%), then at three corners in CI.
   * - R7-3
     - A pump that corrected the wrong way printed the same static phase error and current: a charge curve with a +3 ps zero gave 3.00 ps and 16 µA for both signs of its slope, and the mismatch samples never ran the sign check.
     - high
     - The balance requires the charge into vctl to fall from each probe to the next later one, at every window point, at the 800 MHz point and in every sample, and the bench stops naming the point otherwise. The charge runs, the balance and the spur moved from the bench to ``eggtap/pump.py``. The planted replica-amplifier fault keeps a falling charge and still misses its row.
     - ``tests/test_pump.py`` (unequal probes in both orders, a flipped, flat or kinked slope, a slope off by 2, the spur from a known ripple and gain, garbled inputs); the agreement with unequal differences in both orders in ``tests/test_loop.py``; the pump bench at slow and fast and two samples at typical (``signoff sim``, commit 508b3ea), then in CI.
   * - R7-4
     - The model's bandwidth away from N = 16 rests on values taken at vmid in N = 16's band. N = 10 at fast locks at 1.02 V in band 7 and gives the row's highest bandwidth (3.42 MHz). K_vco there was checked on the ring deck (−1.26 to −1.30 GHz/V in 20 mV steps about 1.019 V, against the model's −1.295), but the pump's charge and the lag there are not measured, and the model picks the band by a rule other than the logic's.
     - medium
     - Each N's band is every code that the logic's search can end on (``search_bands``, a count of 65 keeping a bit, both codes where a count reads either way), and both are evaluated. Each lock point's vctl and K_vco come from ring-deck points 20 mV either side of it. The pump's charge (30 ps either side and 1 ns behind) runs at the lock points of N = 10 and N = 16 and the ring's lag at the curves' estimate of them, and N = 11 to 15 are evaluated with each, so the rows hold the worse. The window's ends are where the pump's sink or source has lost 1% of its current at vmid.
     - ``tests/test_lock_points.py``, ``tests/test_lock_response.py`` (the edge model after a 50 ps step against the linear response at N = 10 and N = 16) and ``tests/test_model_bench.py``; bench ``model`` at three corners in CI (CI run of commit ad8b8c0).
   * - R7-5
     - The band overlap assumed that the bands come fastest first. Three bands slowest first gave 75.8% and 78.6%, and in code order 0, 2, 1 one overlap was −7.1% but the other 75.8%, so a dead band bit, the drawn ring's planned fault, would raise the figure instead of showing a gap.
     - medium
     - The overlap figure and the band search refuse tuning curves in which a band does not run at least 1% below the code before it at every point, and name the codes out of order. A dead low bit leaves two codes about equal, and the window's frequency reads can be 0.3% apart, so a plain comparison would catch it only by chance. The smallest step at typical is 7.8%.
     - ``tests/test_oscillator.py`` (bands in order, slowest first, one band out of order, a dead high or low bit, the 1% floor, a known answer); the osc bench at typical (``signoff sim``, smallest overlap 168.5%), then at three corners in CI.
   * - R7-6
     - The model starts on the fitted curve's lock point with the filter and the lag settled, while the transistor run's first edge comes 9 to 10 ns after the ring's kick, still drifting by 2 to 4 MHz (1.5 to 1.7 MHz below the fit at slow). The loop bench locks in band 3 at 0.730 V at typical, where the chip's search picks band 2 at about 0.79 V.
     - medium
     - The loop bench reads the transistor deck's frequency after the start-up drift in a run beside the ten-edge run, prints the difference from the fit, and starts the model that far from the lock frequency. The shared lock point takes the band that the logic's search ends on.
     - ``tests/test_model.py`` (a start off the lock frequency), ``tests/test_loop.py``; bench ``loop`` at three corners in CI (CI run of commit ad8b8c0), which prints ``start_difference_mhz`` and the agreement from the fit beside it.
   * - R7-7
     - The trim search decides on the third edge after every change, while the bench models the averager as settled at its first edge after ``det_en``, treats ``sel`` and ``mode`` changes as small steps and normalises the measured response to its fourth edge, so a detector still moving at slow reads as settled.
     - medium
     - The responses at slow to ``det_en``, ``sel``, ``mode`` and an 8-code step were measured on the real phases without normalising (the note on the detector's response at slow). The first trial of each search is read on the fourth edge (``FIRST_READ_EDGE``) and the others on the third (``READ_EDGE``). The slower 8-code step and the averager's own movement are not in the duty bench yet (pending).
     - ``tests/test_duty.py``, ``tests/logic/test_trim_search.py``; the duty bench's response runs at slow (``EGGTAP_DUTY=responses``, commits ab774d4 and 3bca7fd); bench ``duty`` at three corners and ten samples in CI (CI run of commit ad8b8c0).
   * - R7-8
     - The ngspice error screen passed dropped instance lines ("is not a valid resistor instance line, ignored"), unknown model parameters, IC and nodeset lines on a missing node or a subcircuit's port, and control commands that ngspice lacks, each with exit 0 and a figure, so a kicked or preset node that the extracted ring renames would vanish without a word.
     - medium
     - The ngspice wrapper fails on every ignored line, IC or nodeset warning and missing command, and names the lines. An unknown ``.options`` name and ``.ic v(b)`` with no value still pass silently.
     - ``tests/test_ngspice.py`` with the one-line decks in ``tests/cases/ngspice/``; the osc bench at typical and a 50 ps run of every deck of the pump, duty, loop and model benches at typical, none of which printed such a line; then every bench in CI.
   * - R7-9
     - The pump bench counted charge on a typed 64 pF and 3 pF at every corner and read R from the source netlist, while C1 is 71.82 pF at slow and 56.56 pF at fast, so ``icp_r_v`` read 0.090 and 0.124 V there.
     - medium
     - R, C1 and C2 come from the corner's netlist, as in the model bench, and the model's rescaling by (C1 + C2)/67 pF is gone. ``icp_r_v`` is 0.1014 V at slow and 0.1099 V at fast, and the model's figures at slow did not move (2.104 to 2.409 MHz, 59.10 to 59.43 degrees).
     - ``tests/test_model_bench.py`` (the charge count on slow and fast C1 and C2 catches a second scaling); the pump bench at slow and fast and the model bench at slow (``signoff sim``, commit 508b3ea), then in CI.
   * - R7-10
     - The fourth count's limits of 63 and 112 were set from the wrong end: a count above 64 means the band must slow, and ``REACH_LOW = 63`` threw away the upward reach.
     - medium
     - Limits of 48 and 104. The window takes every band from 1.48 to 1.51 times its vmid frequency at its bottom to 0.49 to 0.52 times at its top at the three corners, so counts of 43 to 122 can lock. N = 10 at fast counts 97.0, the highest of any N at that corner. The finding's 0.66 was N = 10 at fast's own need (500 over 758 MHz), not the window's reach, so no count within the limits lies beyond reach and no case ends in ``lock_fail``. The window's ends are the model's ±0.3 V, not yet the pump's measured compliance.
     - Cases ``fourth_count_lowest``, ``fourth_count_below_lowest``, ``fourth_count_highest``, ``fourth_count_above_highest``, ``fourth_count_lowest_locks`` and ``fourth_count_highest_locks`` of bench ``logic``; bench ``model`` prints each N's fourth count against the limits read from the RTL and fails outside them or when the band cannot reach its target (64.7 to 97.0 at fast, commit a9d87f6); ``tests/logic/test_fourth_count.py``.
   * - R7-11
     - An off capacitor's bottom plate keeps the level that its node had when the switch opened. In a nominal run the plate of n0 swings to −0.49 V, so its off switch turns partly on near the bottom of every cycle, and the plates of complementary nodes sit 0.34 V apart after the start.
     - medium
     - Each of the 24 plates returns to its own ring node through a 0.5 MOhm ``res_xhigh_po_0p35`` (about 37 ns on a four-unit plate), and the sweeps wait 40 ns after a step that turns a band bit off.
     - ``make band-step`` (bench ``band_step``, commit 63626a9): plates at +0.851 V and above, complementary plates 0.02 mV apart, band steps read within 0.03% of a deck started in that band from 40 ns; ``tests/test_plates.py``; benches ``osc`` and ``phases`` in CI (CI run of commit ad8b8c0).
   * - R7-12
     - The phase path's spread, group by group: 1.56 ps rms at the ring nodes, 3.91 after the first stage and 4.08 at the outputs over the CI run's 80 intervals, with no group dominant. Removing the tie, the output inverters and the buffer's first-stage spread altogether would still leave about 3.3 ps rms, 7.6 to 9.2 ps worst over ten samples.
     - high
     - Average the phases (a resistor ring or string between adjacent first-stage outputs, after Chou, Hsieh and Wu, "Phase averaging and interpolation using resistor strings or resistor rings for multi-phase clock generation") with its power found inside the phase path, or show that the row is out of reach under the power row.
     - Not built yet; the next attempt at phase spacing, after the drawn ring. The row stays pending with its three recorded attempts.
   * - R7-13
     - The model switches the band with the loop closed, but the logic changes the band only in BAND with the preset on and the PFD in reset, and then locks from vmid.
     - low
     - The logic's case ``band_override_restart`` writes a neighbouring band code with the override and then the searched code back, and counts from each write to the lock row's criterion, with the ``lock`` flag printed beside it. The model bench prints ``relock_cycles`` for each change that relocks and no figure for one that does not.
     - ``tests/test_relock.py``; bench ``model`` at three corners in CI (CI run of commit ad8b8c0), the stretch row ``relock``.
   * - R7-14
     - A trim write during TRIM was accepted and then overwritten by the search, and the band override with its restart, ``trim_override``, ``start`` in READY and a loss of lock during TRIM with ``auto_recal`` had no case.
     - low
     - Trim writes are refused with ``bad_write`` in TRIM.
     - Cases ``trim_write_in_trim``, ``band_override_restart``, ``trim_override``, ``start_in_ready`` and ``loss_in_trim_recal`` of bench ``logic``.
   * - R7-15
     - The ring's vctl-gated loads and the replica put about 136 fF on vctl at typical, 4.5% of C2, while the pump's deck carries 9 fF.
     - low
     - A stand-in of the ring's and the replica bias's devices gated by vctl, read from the corner's netlist and held at their levels in lock, sits on vctl in every pump, PFD and settling deck. The charge count adds its probe's charge, and the model's C2 is the filter's C2 plus its measured capacitance.
     - ``tests/test_loads.py`` (the ``vctl_load`` cases) and ``tests/test_model_bench.py`` (the load counted once); benches ``pump`` and ``model`` at three corners in CI (CI run of commit ad8b8c0), which print ``vctl_load_ff``.
   * - R7-16
     - The loop bench's time-out of 240 minutes, set for the whole-deck run, could hold a hung CI run for four hours.
     - low
     - The whole-deck run is its own bench, ``loop_full``, with 240 minutes, which no row names, so ``signoff run`` leaves it out and ``make lock-full`` runs it through ``signoff sim``. The CI loop bench has 25 minutes.
     - ``tests/test_loop.py`` (the configuration); the CI run's note that ``loop_full`` was not run.
   * - R7-17
     - Drawing the ring: the kit's KLayout PCells import a package that the machine's klayout Python lacks, so the devices are drawn from layers. The schematic's ideal wire capacitors fail LVS. Exposed nodes besides the ring nodes (oa, ob, x, y and the eight phase routes) turn a femtofarad into about 2 ps where they slew slowly, and one millivolt of vss between two ring tails moves a cell's current by about 1.2%, about 1.9 ps.
     - medium
     - A node-capacitance check within 1 fF on those nodes too, a symmetric vss strap for the tails, and benches that fail when a kicked or preset node is missing after extraction (R7-8).
     - ``layout/node_caps.py`` on the extraction (largest spread 0.38 fF) and ``tests/test_node_caps.py``; the extracted-netlist cases of ``tests/test_ngspice.py``, a kick and a probe on a node that the extraction renamed, which must fail; ``signoff run signoff/ring.toml`` in CI.

Fifth review: the repairs and the lock points as built, before the drawing
---------------------------------------------------------------------------

The repairs of the fourth review and the model at every ratio's lock point were read and run again in a fresh clone with an empty HOME, with held-out logic cases, ring-deck runs at the slow corner's lock points, one ring deck with three kinds of plate resistor and the library's imports. The rows below were then built with the drawn ring.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8-1
     - The same content took 24 minutes of CI on one machine and 64 on another (the spec group 1167 s against about 2900 s), so a bound in seconds held finished work open.
     - medium
     - The whole CI run must fit in 90 minutes on the machine where it runs, under the landing's 120. The per-bench time-outs stay. The README gives each bench's CPU at each corner for the extraction and for the schematic, with the runs that made them.
     - The CI run of the drawn ring and the README's cost table.
   * - R8-2
     - The kit's ``res_xhigh_po`` body is a behavioural resistance that depends on its own voltage: one 28 ns ring deck at typical took 17.0 s of CPU with the 24 kit resistors, 10.2 s with ideal resistors and 11.2 s with ``res_high_po_0p35``, which also ran the ring about 26% slower.
     - medium
     - The kit's resistors stay in every deck. The extraction's CPU is compared with the schematic's, and decks that repeat a measurement are cut where the extraction raises the spec group's CPU by more than a third.
     - The README's cost table (extraction and schematic).
   * - R8-3
     - The layout rules sheet has no rules for the poly resistors, and the ring holds 24 of them.
     - medium
     - The rules were read from the kit's KLayout deck and Magic's tech file, and one resistor and one band unit went through signoff's DRC and LVS before the whole ring was drawn. Each resistor is folded once, so that both heads sit beside its switch.
     - The note on the drawn ring's resistors; ``signoff run signoff/ring.toml`` (DRC and LVS) in CI.
   * - R8-4
     - ``eggtap/characterise.py``, ``eggtap/model_bench.py`` and ``eggtap/pump.py`` imported each other in a circle through the band search's rule.
     - low
     - The rule (``search_bands``, ``SEARCH_WINDOW``, ``SEARCH_KEEP``) is in ``eggtap/search_rule.py``, below both.
     - ``tests/test_imports.py`` finds no import circle in the library, and finds the old one in a known graph.

Findings of the drawn ring
--------------------------

The ring was drawn with ``layout/ring.py`` and every bench was run on its extraction, one bench at one corner at a time, before the CI run. Each case has a note.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix or finding
     - Test or run
   * - R9-1
     - The first clean drawing failed the node check by 1.04 fF (ring nodes), 1.25 fF (oa/ob) and 1.24 fF (x/y), because a net and its mirror image had their tracks one above the other in a channel.
     - medium
     - Mirror-image nets share a track row, overlapping pairs take the top rows and swap between channels, vss risers stand beside the end cells, and the band columns are ordered for the least spread: 0.38, 0.27, 0.24 and 0.04 fF.
     - ``layout/node_caps.py`` on the extraction, ``tests/test_node_caps.py``; the note on mirror-image tracks.
   * - R9-2
     - The drawn ring runs at 0.71 of the schematic's speed (about 48 fF of wiring on each ring node), so at the slow corner the fastest band gave 593 MHz at vmid and a fourth count of 47.4 at N = 16, below the logic's limit of 48, and the osc bench's windows held too few edges.
     - high
     - Ring and replica loads 1.2 times as wide, first-stage tails narrowed to keep their current, windows sized for 0.6 of the schematic's speed.
     - Benches ``osc`` and ``model`` at slow; the note on the drawn ring's speed.
   * - R9-3
     - Wider loads raise the power at typical: 14.98 mW at 1.3 times with the first-stage tails unchanged, against the row's 13.5 mW.
     - high
     - Six sizings were run (the note on the drawn ring's power). At 1.2 times the loop locks in band 0 at 0.796 V at typical with 13.43 mW. Both margins are small: 0.075 mW under the row, and band 1's count at vmid is 63.7 against the 64 at which the search may end in band 1, where the power would rise by about 0.7 mW.
     - Bench ``loop`` at typical (``power``); bench ``osc`` at typical (band frequencies at vmid).
