Design review
=============

The channel plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. Each fault below was shown with a failing case and is fixed in the plan. The last column names the bench or run that covers the fault, or the key in ``signoff/pending`` under which the covering part is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Gain calibration with a 40,000 e- charge and a fixed pedestal reads 255 at every gain code at ss_cold, so the choice is a tie.
     - critical
     - vped tracks the hold baseline (baseline - 40 mV), calibration uses 20,000 e-, a clipped reading is never chosen and an all-clipped set fails.
     - ``channel`` bench (calibration codes printed at every corner); ``tests/test_channel.py`` chooser cases.
   * - DR2
     - The trigger latency left out the CSA's own rise and a first stage swinging 0.45 V, giving 65 to 150 ns at ss_cold.
     - critical
     - Latency is measured on the CSA's output, and the disc's first stage is clamped to 0.1 V.
     - ``latency`` bench at every corner.
   * - DR3
     - With 31 I_unit / I_tail near 0.65 the tanh of the pair makes the mean trim step 3.9 to 4.1 mV at 85 C.
     - critical
     - x at most 0.5, mean step 2.8 mV at 27 C and at most 3.3 mV at 85 C.
     - ``trim_lsb`` bench at every corner.
   * - DR4
     - A charge ramp cannot reach trip points below the hold baseline, so the trim LSB reads low.
     - major
     - Ramp vthr down from 60 mV above the held baseline; fail if ``hit`` is high at the ramp start; two ramp rates agree within 0.2 LSB.
     - ``trim_lsb`` bench; trip extractor tests.
   * - DR5
     - Hold-mode analyses start saturated because the input node has no DC path.
     - critical
     - A bench-only 1e9 H bias aid from ``out`` to ``in``, with operating-point checks against the reset point and the transient baseline.
     - ``stability`` and ``noise`` benches.
   * - DR6
     - A plain reset switch leaves about 450 e- of reset noise at 85 C.
     - major
     - Two-step reset: wide switch, then a 3 to 10 MOhm weak path biased from iref.
     - ``noise`` bench (reset term per step); ``stability`` bench (margin in both steps).
   * - DR7
     - A 2.4 pF generator-size DAC gives a 160 to 300 ns settling tau, so codes depend on the clock phase of the hit.
     - major
     - 1 x 1 um DAC units (0.68 pF), sample at least 600 ns after the hit.
     - ``channel`` bench converts 15,000 e- with the disc firing just after and just before a clock edge (``code_15k`` printed for both phases).
   * - DR8
     - The enable edge lifts ``hit`` for 15 ns with no charge.
     - major
     - Enable is synchronised, and ``hit`` is held low and blanked until arm rises.
     - ``startup`` bench, with the CSA's bias start-up path (doc/attempts.rst); ``logic`` bench (enable rising and falling at every phase).
   * - DR9
     - CI needs about 53 minutes on 2 cores with the trim search and the planted faults.
     - major
     - About three ramps a trim sample in one ngspice process, samples in parallel, faults aimed at short benches.
     - CI wall time recorded in ``doc/ci_time.rst``.
   * - DR10
     - The periodic reset can erase a hit held in the first synchroniser flop.
     - minor
     - A hit taken by the first flop cancels the periodic reset.
     - ``sequence`` bench (``hits_before_reset``); ``logic`` bench (a hit swept across the 64-cycle window in 10 ns steps).
   * - DR11
     - The wide step cannot clear a full-scale hit and the DAC's return, so the next 15,000 e- hit reads 9 LSB low.
     - major
     - The DAC returns to ``out`` at the start of cycle 11 with the wide switch closed, and the folded branch is boosted in the wide step.
     - ``channel`` bench, ``recovery_lsb`` row at every corner. On the extracted CSA at ss_cold one wide step left 2 LSB, so the logic repeats the reset after a code of 128 or more; ``logic`` bench (a request swept across the repeated reset).
   * - DR12
     - A periodic reset erases a hit taken by the first flop at the deciding edge.
     - major
     - The reset is decided at a rising edge and committed by a falling-edge flop that has seen the first flop's new value; every switch control is a flop or a kit clock gate.
     - ``sequence`` bench (``hits_before_reset``); ``logic`` bench (a hit swept across the deciding edge, the reset and the blank).
   * - DR13
     - The disc's enable shifts the CSA's bias and its hold baseline by 140 mV.
     - critical
     - The CSA has its own decoupled, cascode-isolated bias branch; the logic resets the CSA after the disc's bias has settled and arms after that reset's blanked cycle.
     - ``channel`` bench, ``baseline_spread_lsb`` row at every corner; ``startup`` bench; ``logic`` bench (enable rising and falling at every phase, also where the arming reset meets a periodic one).
   * - DR14
     - A boost of the output sink alone moves ``in`` by 13 mV and releases ``out`` 150 to 270 mV high.
     - critical
     - Equal mirrored boost currents into the folding source and the output sink.
     - ``stability`` bench, ``reset_in_step_mv`` row.
   * - DR15
     - A hit in the soft step keeps about 6,800 e- and is converted.
     - major
     - A disc output still high when the blanked cycle ends runs another reset.
     - ``sequence`` bench (``soft_step_conversions``); ``logic`` bench (a hit swept across both reset steps and the blank).
   * - DR16
     - A one-cycle ``ext_trigger`` landing in a reset or blank is lost.
     - minor
     - ``ext_trigger`` is held as a pending request that cancels a periodic reset and is served when the blank ends.
     - ``channel`` bench (every pedestal request lands in a reset cycle); ``logic`` bench (``ext_trigger`` swept across the same window).
   * - DR17
     - A 0.2 % rule on each bias branch still allows 2 LSB of baseline shift.
     - minor
     - The input device's current (top source minus folded branch) stays within 10 nA after the soft step.
     - ``channel`` bench, ``baseline_spread_lsb`` row at every corner.
