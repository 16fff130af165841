CI time
=======

CI runs ``make test`` from a clean clone with an empty HOME. Most of its time goes into ``signoff run signoff/olepad.toml``, whose rows simulate the whole channel at three corners. The drawn blocks' own configurations take seconds each.

Measured runs
-------------

Both runs below are clean clones run by ``.ci/run`` on this machine with 8 cores and no ``taskset``, timed by ``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlists
     - Wall time
     - CPU time
     - Result
   * - Commit fd3b017, CI of the previous landing
     - schematics
     - 47 min
     - 323 min
     - SIGNOFF OPEN
   * - Commit d2d904b, other simulations on the machine at the same time
     - CSA, disc and trim DAC extracted
     - 50.8 min
     - 320 min
     - SIGNOFF FAIL (the trim fault's bench stopped with an error)
   * - Commit aeb2020
     - CSA, disc and trim DAC extracted
     - 59.4 min
     - 394 min
     - SIGNOFF OPEN, and PASS for csa, disc and trim_dac
   * - Commit 734e352, long benches allowed 90 minutes
     - CSA, disc and trim DAC extracted
     - 51.2 min
     - 332 min
     - SIGNOFF OPEN, and PASS for csa, disc and trim_dac

In the run of aeb2020 the channel configuration's rows took 55 minutes and its planted fault 3.4 minutes. The benches took the wall times below, from the first to the last file of each run folder. The start-up bench and the channel bench run two ngspice processes at a time, so their CPU time is about twice their wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest corner or sample
     - Sum over corners and samples
   * - startup
     - 3 corners of 32 transients
     - 41.8 min
     - 120 min
   * - channel
     - 3 corners of 14 transients
     - 27.4 min
     - 79.5 min
   * - trim
     - 100 samples
     - 1.2 min
     - 73 min
   * - baseline
     - 60 samples
     - 0.8 min
     - 31 min
   * - sequence
     - tt
     - 18.4 min
     - 18.4 min
   * - trim_lsb, sar, latency, noise, stability, power
     - 3 corners each (power at tt)
     - 5.3 min
     - 54 min

With the CSA, disc and trim DAC extracted, the start-up bench's longest corner came within about 3 minutes of its former 45-minute limit. The channel, sequence, start-up and power benches now allow 90 minutes, so that a busier runner does not time them out.

Open
----

CI aims at 30 minutes and takes 51 to 59 minutes on 8 cores. It has not been timed on 2 cores. Its CPU time (394 minutes) puts a 2-core run at more than three hours. The start-up bench (32 transients a corner) and the trim search (100 samples at up to 72 s of wall time each on a loaded machine, against 15 s of CPU aimed at) are the first candidates for a shorter run.
