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
     - Bench ``model`` (bandwidth and phase margin at every N and corner) and its known-answer test. Not built yet.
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
     - cocotb cases running out of bands both ways and a lock that never comes. Not built yet.
   * - DR-7
     - Changing N from 16 to 10 while locked keeps the old band, and the bandwidth reaches 7.2 MHz with 44 degrees at slow.
     - medium
     - A write of N or of the band override outside RESET restarts at BAND.
     - cocotb case writing N in READY. Not built yet.
   * - DR-8
     - In lock the divided edge sits within 40 ps of the reference edge that closes each window, so counts of 63 or 65 raise false loss of lock.
     - medium
     - A window is in lock at 64 ± 1.
     - cocotb cases with the divided edge 0 and ±5 ps from the reference. Not built yet.
   * - DR-9
     - A single-pole duty averager needs 110 to 225 ns, so a trim search takes about an hour of transient per sample.
     - medium
     - The detector decides within 70 ns, and each pair's search runs as its own transient.
     - Duty detector testbench prints the decision time. Bench ``duty`` is not built yet.
   * - DR-10
     - The CI budget was undercounted at 300 core-minutes.
     - medium
     - ``model`` and ``loop`` are separate benches of one script; the first timed run restates the budget.
     - The CPU seconds of each run are printed by ``loop``, ``osc`` and ``pump`` and recorded in the README. The whole transistor deck needs about 2.3 s of CPU a simulated nanosecond, so ``loop`` uses the two-run form at every corner.
   * - DR-11
     - A pair's duty is the sum of its four intervals, so ±1% duty after trim allows 12.5 ps of spacing error.
     - medium
     - Duty after trim budgeted at ±0.5%, with a differential detector.
     - Bench ``duty`` with spacing after trim. Not built yet.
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
     - cocotb case with a slow frequency error. Not built yet, on the pending list.
   * - R2-3
     - Trim encoding and detector polarity were undefined, so a sign-and-magnitude corrector under a two's-complement search ends near 45.8% while both block benches pass.
     - high
     - Two's complement, positive raises phase k's duty, ``cmp`` = 1 means phase k is above 50% and the code must go down (phase buffer and duty detector guides, logic guide).
     - ``benches/dev/trim_polarity.sp`` runs the signed search on both cells: final codes -5 and +4 from 51.5% and 48.5% inputs. The ``duty`` bench with the RTL's code sequence and the model's trim data are not built yet.
