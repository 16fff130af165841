Threshold scans
===============

The threshold scans run the channel's real-number model around the control logic, with its parameters taken from the model bench at tt at commit 41aa46c, with the CSA, disc and trim DAC extracted and the other blocks on their schematics. The ENC (390 e- rms) is the noise bench's estimate at tt, 85 C, the conditions of the specification's ENC row. It is below the present ENC figure (534 e- at tt, 85 C, in the run named in the datasheet's Results), so the scans' S-curves are somewhat steeper than the channel's. The model applies it as a Gaussian draw frozen at each reset release (fixed seeds from 11). Each point injects 50 charges, and a charge counts when it gives a conversion. You can rerun the scans with ``make scans``.

.. image:: scurves.png

.. list-table::
   :header-rows: 1

   * - Trim code
     - Middle (e-)
     - Middle above baseline (mV)
     - Sigma (e-)
   * - 12
     - 2150
     - 8.05
     - 377
   * - 16
     - 5098
     - 19.08
     - 400
   * - 20
     - 8116
     - 30.37
     - 397

The fitted sigma should match the ENC that was set, which checks the scan.

Trim scan
---------

The trim scan finds each code's threshold without noise by halving the charge. vthr is raised by 40 mV for it, so that the lowest codes' thresholds lie above the baseline, and the rise is subtracted from the result. The model's threshold moves by its trim LSB from code to code, so the scan shows that the model reads its parameters as the block runs gave them.

.. image:: trim_scan.png

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Mean step (mV)
     - 2.805
   * - Largest step (mV)
     - 2.814
   * - Code 0 threshold (mV)
     - -25.62
   * - Code 31 threshold (mV)
     - 61.32
   * - Block-run trim LSB (mV)
     - 2.804
