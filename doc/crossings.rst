Corner crossings
================

The locked corners pair slow devices with cold, low supply and slow passives, and fast devices
with hot, high supply and fast passives. The crossings below break those pairs. Each block's
shortest bench runs once at each crossing on the schematics, with ``make crossings``
(olepad/crossings.py and crossings/olepad.toml), which writes this file, failures included.
Every row of a bench is judged at every crossing, also a row that CI judges at fewer corners.
The bias cell is in every bench.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
   * - slow_cold
     - ss, 0 C, 1.62 V, typical passives
   * - fast_hot_low_supply
     - ff, 85 C, 1.62 V, typical passives
   * - slow_devices_fast_passives
     - ss, 0 C, 1.62 V, res and cap low
   * - fast_devices_slow_passives
     - ff, 85 C, 1.98 V, res and cap high

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - Row
     - Result
     - Worst figure
     - Worst at
     - Over the crossings
   * - stability (csa)
     - pm_reset
     - met
     - 66.6273 deg (at least 50)
     - slow_devices_fast_passives
     - 4 values from 66.627 to 70.613
   * - stability (csa)
     - pm_hold
     - met
     - 90.8116 deg (at least 50)
     - fast_devices_slow_passives
     - 4 values from 90.812 to 96.301
   * - stability (csa)
     - reset_in_step_mv
     - met
     - 0.0463858 mV (at most 0.1)
     - slow_cold
     - 4 values from 0.020636 to 0.046386
   * - stability (csa)
     - csa_saturation_margin
     - missed
     - 0.092999 V (at least 0.1)
     - fast_hot_low_supply
     - 4 values from 0.092999 to 0.11467, 2 outside
   * - stability (csa)
     - csa_bias_drift
     - met
     - 3.09976 nA (at most 10)
     - slow_devices_fast_passives temp=85
     - 4 values from 2.6326 to 3.0998
   * - stability (csa)
     - weak_path
     - met
     - 3.28541 MOhm (at least 3, at most 10)
     - slow_cold
     - 4 values from 3.2854 to 4.0922
   * - stability (csa)
     - hold_baseline
     - met
     - 0.374871 V (at least 0.3, at most 0.66)
     - fast_devices_slow_passives
     - 4 values from 0.37487 to 0.50043
   * - noise (csa)
     - enc
     - met
     - 422.255 e- (at most 800)
     - slow_cold temp=85
     - 4 values from 399.87 to 422.25
   * - noise (csa)
     - enc_stretch
     - met
     - 422.255 e- (at most 500)
     - slow_cold temp=85
     - 4 values from 399.87 to 422.25
   * - latency (disc)
     - latency
     - met
     - 30.886 ns (at most 60)
     - slow_devices_fast_passives
     - 4 values from 26.37 to 30.886
   * - latency (disc)
     - disc_stage_swing
     - met
     - 16.25 mV (at most 100)
     - slow_devices_fast_passives
     - 4 values from 15.57 to 16.25
   * - trim_lsb (trim_dac)
     - trim_lsb
     - met
     - 3.0857 mV (at most 4)
     - fast_hot_low_supply
     - 4 values from 2.7868 to 3.0857
   * - trim_lsb (trim_dac)
     - trim_range_below
     - met
     - 42.7129 mV (at least 39)
     - slow_cold
     - 4 values from 42.713 to 52.041
   * - trim_lsb (trim_dac)
     - trim_range_above
     - met
     - 41.2586 mV (at least 39)
     - fast_devices_slow_passives
     - 4 values from 41.259 to 44.972
   * - sar (sar_dac, sar_comparator)
     - sar_wrong_decisions
     - met
     - 0 decisions (at most 0)
     - slow_cold
     - 4 values from 0 to 0
   * - sar (sar_dac, sar_comparator)
     - sar_decision_ns
     - met
     - 2.454 ns (at most 20)
     - slow_devices_fast_passives
     - 4 values from 0.9683 to 2.454
   * - sar (sar_dac, sar_comparator)
     - sar_offset_mv
     - met
     - 0.1632 mV (at least -5, at most 5)
     - fast_hot_low_supply
     - 4 values from 0.0288 to 0.1632
   * - sar (sar_dac, sar_comparator)
     - sar_dac_settle_ns
     - met
     - 26.87 ns (at most 50)
     - slow_cold
     - 4 values from 5.089 to 26.87

Rows missed or benches failed: 1.
