CI time
=======

A whole ``signoff run signoff/olepad.toml`` on the schematics took 33 minutes of wall time and 221 minutes of CPU on 8 cores. The channel bench at ff_hot and the start-up bench then hit their 20-minute limit, so the channel, sequence, start-up and power benches now allow 45 minutes. The longest benches, in CPU time a corner, are the start-up bench (32 runs, about 22 minutes), the channel bench (14 runs, about 18 minutes) and the sequence bench (tt only, about 12 minutes). The trim search takes 8 to 19 s of CPU a sample, over the 15 s aimed at, for 100 samples.

CI has not been timed on 2 cores yet.
