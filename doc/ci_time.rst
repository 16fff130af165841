CI time
=======

CI runs ``make test`` from a clean clone with an empty HOME. Most of its time goes into ``signoff run signoff/olepad.toml``, whose rows simulate the whole channel at three corners. The drawn blocks' own configurations take seconds each.

Measured runs
-------------

The runs below are clean clones run by ``.ci/run`` on this machine, timed by ``/usr/bin/time``, with 8 cores and no ``taskset`` unless the table says otherwise.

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
   * - Commit bbd3775, with the model, logic and flow benches, ``taskset -c 0-5`` (6 cores) for the first 31 minutes while a 2-core run used the other two, then all 8 cores
     - CSA, disc and trim DAC extracted
     - 76.4 min
     - 437 min
     - SIGNOFF PASS for every configuration
   * - Commit b60044b, one process a bench, under ``taskset -c 0,1,6,7`` (4 cores) while other simulations used the rest
     - CSA, disc and trim DAC extracted
     - 71.2 min
     - 219.5 min
     - SIGNOFF FAIL for the channel: the start-up bench stopped at ss_cold on a CSA that never started (doc/failures.rst); PASS for csa, disc and trim_dac
   * - Commit b0ae820, the CI of that submission after the session (8 cores, as CI runs it)
     - CSA, disc and trim DAC extracted
     - 60.3 min (3,617 s)
     - not recorded
     - SIGNOFF FAIL for the channel, whose spec check took 53 minutes: brownout_faults stood in signoff/pending with nothing failing under it. PASS for disc and trim_dac. The submission did not land.
   * - Commit 4e9e77b, channel decks solved with KLU, three channel transients a corner, the trim search stopping within half a step
     - CSA, disc and trim DAC extracted
     - 53.7 min (spec check 47 min, planted faults 6 min)
     - 323 min
     - SIGNOFF FAIL for the channel: code_15k 26 LSB at ss_cold and overload_recovery_lsb 2 LSB at ss_cold with the overload clamp of attempt 3, which was then taken out, and the sar bench stopped at ss_cold on the kit's model check, which its deck now skips as the channel decks do. PASS for csa, disc and trim_dac.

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

Two cores
---------

A clean clone of commit cff0aa7 ran ``.ci/run`` under ``taskset -c 6,7`` from 03:51 while other simulations used the other six cores. signoff then still counted eight cores, because the Makefile did not pass it a job count, and ran eight benches at a time on the two cores. The run was stopped after 3 hours 18 minutes, to free the cores for the landing's own run. By then the channel, start-up, trim, trim_lsb, latency, noise and stability benches had finished at every corner without a time-out (the channel corners took 34 to 46 minutes and the start-up corners 43 to 58 minutes). The sequence, sar and power benches were running, and the baseline bench, the planted fault and the trim DAC's configuration had not started. So CI takes more than 3.3 hours on two cores, against the 90 minutes that the plan allows there. The 2-core run did not finish, and its verdict is unknown.

Since commit 990b3bd the Makefile passes ``-j $(nproc)`` to signoff and the channel benches take their thread count from the cores that the process may use, so a run under ``taskset`` sees its own core count. The CPU time of the whole run (332 to 394 minutes before the model, logic and flow benches were added, 437 minutes with them) puts a 2-core run at 3.6 hours or more, whatever the job count.

Budget
------

CI runs every bench as one single-threaded ngspice process, and ``make signoff`` passes signoff the machine's core count as its job count, so the processes never outnumber the cores. ``OLEPAD_JOBS`` lets a designer who runs one bench alone give it more processes. The channel decks are solved with KLU, which gives the same waveforms as Sparse (within 0.02 mV on a conversion at tt) and ran a conversion transient 36 % faster on an idle core. A channel transient still costs about 6 s of CPU a simulated microsecond on an idle core and 8 to 11 s with every core busy, because about 50 steps of every clock cycle fall on its two edges and the 5 ns step limit sets about 40 more. A maximum step of 10 ns ran 12 % faster but moved the hold baseline by 2.6 mV, and 2 ns moved it 1.5 mV the other way, so the step limit is kept. ngspice's device bypass halved the time but moved ``out`` by 13 mV, and is not used.

The table gives each bench's simulated channel time a corner and the sum of its run folders' wall times in the clean-clone run of 4e9e77b on 8 cores, in which every core was busy for most of the run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a corner
     - Simulated channel time a corner
     - Wall time, all corners
   * - channel
     - 3 transients: the start-up baseline, the calibration of all eight gain codes, and the quiet conversions with the pedestal spread followed by the recovery and the overload
     - 124.4 us, 28 conversions
     - 76.7 min
   * - startup
     - 10 transients: the baseline, the quiet run, and each trim end, reset order and edge side
     - 117.9 us, 9 conversions
     - 69.2 min
   * - brownout
     - 2 transients: the baseline, and the dip with its quiet pair, flush and recovered pair
     - 88.9 us, 5 conversions
     - 37.9 min
   * - trim
     - 50 mismatch samples at ss_cold and ff_hot, 3 to 4 ramps each
     - block decks, 16 to 20 s of CPU a sample
     - 28.2 min
   * - sequence
     - 6 transients, tt only
     - 118.6 us
     - 18.4 min
   * - power
     - 2 transients at tt and at ss_cold
     - 70.1 us
     - 17.5 min
   * - split_supply
     - 4 transients, tt only
     - 50.7 us
     - 10.8 min
   * - model
     - one channel conversion and the block runs
     - 13.9 us
     - 13.0 min
   * - stability, trim_lsb, noise, sar, linearity, latency, flow, weak, logic, reset
     - block runs
     -
     - 43.8 min

The planted faults rerun their rows after the rows, 6 minutes of wall time, most of it the trim DAC's 34 ramps at each corner for the trim unit fault. signoff starts the benches of the locked rows first, so the brown-out and sequence benches, whose rows are the project's own, start about 30 minutes into the run and set its tail.

Sweeps that CI does not run are make targets: ``make sweeps`` runs the start-up bench at eight clock phases and the gain calibration with each code in its own transient, and writes doc/sweeps.rst.

Open
----

CI aims at 30 minutes on 8 cores and about 200 CPU-minutes. The run of 4e9e77b took 53.7 minutes and 323 CPU-minutes, against 60.3 minutes for b0ae820. The channel, start-up and brown-out benches take 58 % of the wall time of all runs. Each of their transients repeats the 31-cycle start-up count, about 8 us of its length, and each bench measures its own hold baseline in a 9 us transient at every corner. A reference set once for the tile (the next issue's reference generator) removes those baseline runs. The sequence bench's four cases can be appended to two transients. On 2 cores the 323 CPU-minutes would take more than the 120 minutes that CI allows.
