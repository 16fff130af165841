ADC linearity
=============

The linearity comes from the real-number model with the SAR DAC's bit weights taken from a transient of the sar_dac schematic at each of 20 mismatch samples, at tt, commit 41aa46c. The linearity bench converts a ramp of 16 steps a code from two codes under vped to two codes over vrefh at each sample, and this record ramps the same weights again at 64 steps a code. DNL is each code's width against the mean width, and INL is taken at each transition against the line through the first and last transitions. You can rerun it with ``make scans``.

.. image:: linearity.png

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst sample
     - Mean of samples
   * - INL (LSB)
     - 0.0938
     - 0.0556
   * - DNL (LSB)
     - 0.1250
     - 0.0719
   * - Missing codes
     - 0
     - 0.00

.. list-table::
   :header-rows: 1

   * - Run
     - INL, 64 steps (LSB)
     - DNL, 64 steps (LSB)
     - INL, 16 steps (LSB)
     - Missing codes
   * - tt sample 1
     - 0.0312
     - 0.0312
     - 0.0625
     - 0
   * - tt sample 2
     - 0.0625
     - 0.1094
     - 0.0625
     - 0
   * - tt sample 3
     - 0.0537
     - 0.0624
     - 0.0625
     - 0
   * - tt sample 4
     - 0.0469
     - 0.0781
     - 0.0625
     - 0
   * - tt sample 5
     - 0.0781
     - 0.1250
     - 0.0625
     - 0
   * - tt sample 6
     - 0.0625
     - 0.0625
     - 0.0625
     - 0
   * - tt sample 7
     - 0.0549
     - 0.0782
     - 0.0625
     - 0
   * - tt sample 8
     - 0.0938
     - 0.1094
     - 0.1095
     - 0
   * - tt sample 9
     - 0.0432
     - 0.0469
     - 0.0625
     - 0
   * - tt sample 10
     - 0.0469
     - 0.0469
     - 0.0625
     - 0
   * - tt sample 11
     - 0.0312
     - 0.0312
     - 0.0625
     - 0
   * - tt sample 12
     - 0.0625
     - 0.0781
     - 0.0622
     - 0
   * - tt sample 13
     - 0.0469
     - 0.0781
     - 0.0625
     - 0
   * - tt sample 14
     - 0.0625
     - 0.0781
     - 0.0625
     - 0
   * - tt sample 15
     - 0.0312
     - 0.0625
     - 0.0625
     - 0
   * - tt sample 16
     - 0.0740
     - 0.0937
     - 0.0625
     - 0
   * - tt sample 17
     - 0.0938
     - 0.1094
     - 0.1250
     - 0
   * - tt sample 18
     - 0.0418
     - 0.0469
     - 0.0625
     - 0
   * - tt sample 19
     - 0.0625
     - 0.0781
     - 0.0625
     - 0
   * - tt sample 20
     - 0.0312
     - 0.0312
     - 0.0625
     - 0

The picture shows the sample of the largest INL (tt sample 8). At 64 steps a code DNL and INL are resolved to 1/64 LSB, and the bench's own figures to 1/16 LSB.
