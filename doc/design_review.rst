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

Review of the built channel
---------------------------

With every row of the specification met, the built channel was run in cases that no bench had been tuned to (a supply ramp and dip, overload, a disabled channel, pile-up, hit rate, linearity over the range), on the extracted CSA, disc and trim DAC, and its circuits, benches and logic were read by three reviewers. A fourth reviewer read the plan as changed for these faults and for the tile (DR32 to DR36, of which DR33 and DR34 belong to the channel). The faults below are the ones that the channel repairs. The tile's faults (DR19, DR32, DR35, DR36) are covered with the tile.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - After a 1,000,000 e- hit the reset drives ``out`` to 0 V and lifts the pad 84 mV, the recovery fires the disc with no charge, and a 15,000 e- hit 30 cycles later reads 41 or 30 against 45 at tt and is lost at ss_cold.
     - major
     - The CSA and its bias remove the input node's excess charge in the reset and keep every bias node at its operating point.
     - ``channel`` bench, rows ``overload_recovery_lsb`` and ``overload_next_strobes`` at every corner.
   * - DR19
     - The hold baseline moves -0.56 to -0.78 mV/K against a fixed ``vthr``, so a channel trimmed at 27 C self-triggers at 0 C.
     - critical
     - ``vthr`` comes from a replica of the CSA's reset level in the tile's reference generator.
     - Not built yet: pending key ``threshold_drift_mv``.
   * - DR20
     - The kit's poly resistors make no noise in ngspice, so the signed ENC left out the bias filter resistors (524 e- with them at ss and 85 C, against 439 e-).
     - major
     - Every .noise deck gives each poly resistor a noise twin, and the bias filters are redesigned.
     - ``noise`` bench: row ``noise_twin_ratio`` (a kit poly resistor with its twin against 4kT/R) and the ``enc`` rows with every poly resistor twinned.
   * - DR21
     - With ``enable`` low the start-up kick and bypass stay on: 280.5 uW, and ``out`` 78 mV high. A request before enable converts.
     - major
     - The start-up aid is one bounded pulse, a disabled channel is biased as in hold, and a request waits for arm.
     - ``power`` bench, row ``disabled_power_uw`` at tt; ``logic`` bench (requests while disabled and while settling).
   * - DR22
     - ``iref`` sits 0.29 V under vdda at ss_cold and 1.62 V, too little for an on-chip mirror.
     - major
     - ``iref`` enters a diode one gate-source voltage above vssa.
     - ``power`` bench, row ``iref_headroom_v`` at ss_cold.
   * - DR23
     - The CSA's bias loop starts only through the logic's start-up aids, so after a supply dip with ``enable`` high ``out`` sits at 0 V for 13 us and codes are off for up to 37 us.
     - major
     - Every self-biased loop starts by a local analog start-up.
     - ``brownout`` bench, row ``brownout_recovery_lsb`` at every corner.
   * - DR24
     - The start-up row counts triggers only, so a channel whose CSA never started passes.
     - major
     - Each start-up run ends with a 15,000 e- hit that must convert once within 1 LSB of a quiet run, after ``out`` holds within 5 mV of the quiet baseline, and a run that ends early fails.
     - ``startup`` bench at every corner; ``tests/test_sequence_benches.py`` (a dead run and a truncated run fail).
   * - DR25
     - pm_reset leaves out the start-up reset's wide and soft steps.
     - major
     - The stability bench adds the start-up states, and pm_reset is the minimum over every reset state.
     - ``stability`` bench, ``pm_reset`` row at every corner.
   * - DR26
     - The layout fault is caught only through a second slip that lengthens a wire.
     - minor
     - A layout fault whose own slip moves a row.
     - ``tests/faults/disc_inverter_apart.patch`` in ``signoff/disc.toml``: the disc's output inverter drawn with its PMOS away from its NMOS, caught by the disc's own latency row.
   * - DR27
     - 11,000 e- 5 ns into a soft step is lost and adds about 11 LSB to the next hit.
     - major
     - The repeated reset runs when the first synchroniser flop takes the disc high at an edge after the wide step.
     - ``sequence`` bench, row ``soft_step_residue_lsb``; ``logic`` bench.
   * - DR28
     - ``csa_settle`` can rise inside a conversion when ``enable`` falls just before a hit.
     - minor
     - ``csa_settle`` never rises while a conversion or a request is under way.
     - ``logic`` bench (``csa_settle`` checked from trigger to ``valid``).
   * - DR29
     - ``busy`` is combinational and pulses without a conversion, and a disc held high resets every three cycles.
     - minor
     - ``busy`` is a flop, and a disabled channel stops resetting.
     - ``logic`` bench.
   * - DR30
     - The weak path's 3 MOhm floor is not judged over mismatch, and the latency bench does not check its overdrive.
     - minor
     - The weak path is sized for mismatch and its row runs fixed-seed samples. The latency bench fails unless its overdrive is within 2 mV of 20 mV.
     - ``weak`` bench, ``weak_path`` row over ten fixed-seed mismatch samples at every corner; ``latency`` bench (its overdrive check).
   * - DR31
     - CI took 60 minutes and 437 CPU-minutes on 8 cores.
     - major
     - Each bench runs only distinct analog cases, the gain calibration steps its codes inside two transients, and one ngspice process runs a bench.
     - CI wall time recorded in ``doc/ci_time.rst``.
   * - DR33
     - A request made while disarmed stops every periodic reset, and after enable the channel gets no reset at all.
     - critical
     - A pending request cancels a periodic reset only while armed, and never the reset after enable.
     - ``logic`` bench (a request held over two disabled periods, then enable, gives one strobe after arm).
   * - DR34
     - With ``enable`` held high through a supply dip, nothing restarts the filter bypass, and the baseline drifts for tens of microseconds.
     - major
     - Every filtered bias line settles again by itself, with a local bypass where its time constant needs one.
     - ``brownout`` bench, row ``brownout_recovery_lsb``, with its pair taken 50 cycles after a reset release.
   * - DR37
     - The trim search took its baseline from a release at the operating point, which no channel reset leaves.
     - major
     - Ramp every code in hold after the channel's reset sequence.
     - ``trim`` bench, row ``hold_baseline_spread``.
   * - DR38
     - The trim search drew other devices than the channel's and missed far baselines that a late boost left at ss_cold.
     - major
     - Trim the channel core on its logic's recorded start-up, and end the boost by 48 ns.
     - ``trim`` bench, row ``trim_residual``.
