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
   * - Commit 4e9e77b, channel decks solved with KLU, three channel transients a corner, the trim search stopping within half a step, the settle charge dummy MSBD and an out-to-in overload clamp
     - CSA, disc and trim DAC extracted
     - 53.7 min (spec check 47 min, planted faults 6 min)
     - 323 min
     - SIGNOFF FAIL for the channel: code_15k 26 LSB at ss_cold (limit 26.4), overload_recovery_lsb 2 LSB at ss_cold, and the sar bench stopped at ss_cold on the kit's model check. PASS for csa, disc and trim_dac.
   * - Commit 31d1667, the netlists and benches of c13e2ee, on a slower machine: the channel bench's 9 us baseline deck took 245 s alone on an idle core (27 s a simulated microsecond, against about 4 s on the machines above)
     - CSA, disc and trim DAC extracted
     - 171 min (spec check 166 min, planted faults 16 min, run in part together)
     - not recorded
     - SIGNOFF FAIL for the channel: the sequence bench had not finished after its 90 minutes (each of its transients took 15 to 20 minutes), and every other failure stood in signoff/pending. PASS for csa, disc and trim_dac.
   * - Commit 167d6b2, on the machine of the row above: KLU for the channel decks, the sequence bench's four cases side by side and that bench started before the brown-out bench, and the trim DAC step bench's codes in four processes
     - CSA, disc and trim DAC extracted
     - 91 min (5,455 s; spec check 85 min, planted faults 5 min)
     - 669 min
     - SIGNOFF OPEN for the channel, whose only misses are the rows of signoff/pending. PASS for csa, disc and trim_dac.
   * - Commit 12022e4, the netlists and benches of 167d6b2 with the documents written from its run, on the same machine
     - CSA, disc and trim DAC extracted
     - 91 min (5,442 s; spec check 84 min)
     - 665 min
     - SIGNOFF OPEN for the channel with the same misses and the same calibration readings and 15,000 e- codes as the run of 167d6b2. PASS for csa, disc and trim_dac.
   * - Commit e9b4e17, the trim search in hold after a periodic reset, with the SAR DAC in full and reltol 1e-5, on the same machine
     - CSA, disc and trim DAC extracted
     - stopped after about 52 minutes, once the spec check had ended (2,919 s)
     - not recorded
     - ERROR for the channel: the latency bench, which runs the same search on a plain session, stopped at every corner. Fixed in 9cb0175.
   * - Commit 9cb0175, the same with the latency bench mended, on the same machine
     - CSA, disc and trim DAC extracted
     - 54 min (3,208 s; spec check 50 min, planted faults 3 min)
     - not recorded
     - SIGNOFF OPEN for the channel, whose only misses are the rows of signoff/pending, now with hold_baseline_spread. PASS for csa, disc and trim_dac. The trim bench's samples took about 55 s of CPU each, against about 44 s before.
   * - Commit 1abf145, the trim search on the channel core from the supply ramp, on the same machine
     - CSA, disc and trim DAC extracted
     - stopped after 21 minutes, with 4 of the 100 trim samples done
     - not recorded
     - not judged. Its trim samples took about 446 s of CPU each. Fixed in d22ed3b.
   * - Commit d22ed3b, the trim search on the channel core from the settle count's last wide step, on the same machine
     - CSA, disc and trim DAC extracted
     - 105 min (6,325 s; spec check 98 min)
     - 777 min
     - SIGNOFF OPEN for the channel, whose only misses are the rows of signoff/pending, now with trim_residual. PASS for csa, disc and trim_dac. The trim bench's samples took about 129 s of CPU each at ss_cold and 115 s at ff_hot, against about 55 s before.
   * - Commit 4d1d82e, the CSA's boost ending by mid wide step at slow corners, on the same machine, with nine whole-channel baseline runs at nice 19 beside it for the whole run
     - CSA, disc and trim DAC extracted
     - 74 min (4,450 s; spec check 71 min, planted faults 3 min)
     - 546 min
     - SIGNOFF OPEN for the channel, whose only misses are the rows of signoff/pending, now without trim_residual and hold_baseline_spread. PASS for csa, disc and trim_dac. The trim bench's samples took about 99 s of CPU each at ss_cold and 94 s at ff_hot.
   * - Commit 294fb19, the documents of that run, on the same machine with nothing beside it
     - CSA, disc and trim DAC extracted
     - 55 min (3,315 s; spec check 52 min, planted faults 3 min)
     - 418 min
     - SIGNOFF OPEN for the channel with the same values.csv as the run of 4d1d82e. PASS for csa, disc and trim_dac.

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

``make signoff`` passes signoff the machine's core count as its job count, and most benches run one ngspice process at a time. Since commit 167d6b2 two benches run more: the sequence bench runs its four cases side by side once its quiet run has placed them, since signoff starts it late in the run, and the trim DAC step bench ramps its 32 codes in four processes, since its planted fault reruns it alone after every other row. While they run, the processes can outnumber the cores. ``OLEPAD_JOBS`` lets a designer who runs one bench alone give the other channel benches more processes. On the machines of the first rows of the table above a channel transient cost about 4 s of CPU a simulated microsecond on an idle core, and 7 to 8 s with every core busy. On the machine of the last rows, the first 2 us of the channel bench's baseline deck took 42 s after 13 s of set-up on an idle core with Sparse (21 s a simulated microsecond), and 27 s with KLU. A conversion costs about a minute of CPU with every core busy, so a bench's cost follows its conversions as much as its length. The table below gives each bench's simulated time a corner and the sum of its run folders' wall times in the clean-clone run of commit b60044b on 4 cores (``taskset -c 0,1,6,7``), in which every process had a core of its own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a corner
     - Simulated time a corner
     - CPU time, all corners
   * - channel
     - 5 transients (start-up baseline, two calibration transients of four gain codes each, the quiet conversions with the baseline spread, the recovery and overload)
     - 124 us, 29 conversions
     - 50.5 min
   * - startup
     - 10 transients (baseline, quiet run, each trim end, reset order and edge side)
     - 89 us, 9 conversions
     - 31 min (ss_cold stopped early)
   * - trim
     - 50 mismatch samples at ss_cold and ff_hot, about five ramps each
     - 17 s of CPU a sample
     - 29 min
   * - brownout
     - 2 transients (baseline, the dip with its quiet pair)
     - 82 us, 5 conversions
     - 28.5 min
   * - sequence
     - 5 transients, tt only
     - 98 us
     - 18.6 min
   * - model, sar, trim_lsb, split_supply, stability, linearity, latency, power, noise
     - block runs, and one channel conversion in the model bench
     - 336 us in all
     - 50 min
   * - flow, logic, reset
     - no corner
     -
     - 2.5 min

The planted faults rerun their rows at every corner, about 14 CPU-minutes. The baseline and swing benches have no row, so signoff does not run them.

Sweeps that CI does not run are make targets: ``make sweeps`` runs the start-up bench at eight clock phases and the gain calibration with each code in its own transient, and writes doc/sweeps.rst.

Open
----

CI aims at 30 minutes on 8 cores, and a run that has not ended after 120 minutes does not land. On the slower machine of the last two rows the run of 167d6b2 took 91 minutes. The same machine ran 9cb0175, whose trim search carries the SAR DAC and a reset sequence, in 54 minutes, so its speed varies from run to run by more than the benches' own changes. There the channel bench took 51 to 57 minutes a corner (5 transients, one after another), the start-up bench 42 to 46 (10 transients), the brown-out bench 23 to 25 (2 transients), the sequence bench 30 (a baseline and a quiet run, then its four cases side by side) and the power bench 16. signoff started the brown-out, split-supply and sequence benches only after 56 minutes, behind every bench of the specification's rows, and the sequence bench ended last, 86 minutes into the run; the planted faults then took 5 minutes. The run used 669 CPU-minutes, so on 2 cores it would take more than 5.5 hours, against the 120 minutes that CI allows.

Work not in this tree
---------------------

The commits from c20bc44 to 897c053 cut the run to 53.7 minutes and 323 CPU-minutes (row of 4e9e77b above): KLU for the channel decks, which gives the same waveforms as Sparse within 0.02 mV and ran a conversion transient 36 % faster on an idle core; the eight gain codes calibrated in one transient; the recovery and overload appended to the quiet run; the trim search stopping once a code lies within half a step; one thread for every deck; and the default reltol in the sequence bench. In that run, and again with the overload clamp taken out (channel bench at ss_cold on the extracted CSA, disc and trim DAC), the 15,000 e- code at ss_cold read 26 and 27 LSB at the highest gain code, against 28 in the run of b0ae820 and a limit of 26.4 LSB, and the pedestal spread read 2 LSB. That state also held the bypass and settle-charge dummies, which move the baseline that each reset leaves. The calibration's own reading at that code (37 LSB for 20,000 e-, so 27.75 LSB for 15,000 e-) leaves about 1.3 LSB above the limit, so small changes move the row across it. The tree therefore held the netlists and benches of c13e2ee. Commit 167d6b2 brings back KLU for the channel decks alone, with no change to any netlist, stimulus or tolerance; the other cuts stay out until the gain range at ss_cold has margin.
