Attempts on open rows
=====================

A locked row that is still missed is kept in ``signoff/pending`` with its best figure. Each attempt to meet it is recorded here with what was changed and the figure that it gave. A row may be marked out of reach only after three recorded attempts.

power_on_triggers
-----------------

The start-up bench ramps the supplies, releases ``rst_n``, raises ``enable`` at eight clock phases and counts every disc excursion and valid strobe until 26 cycles after the last input change. With the CSA, disc and trim DAC extracted, the clean-clone CI run at the commit that drew the CSA gave 0 triggers at tt and ss_cold and 32 at ff_hot, one in each run. None of them converted, because the logic resets again while the disc is still high after its blank.

The CSA's bias nodes are the cause. The filtered bias ``ibf`` (through XRIB), the filtered sink bias ``vbnf`` (through XRBN) and the weak-path gate ``vgw`` were still moving 13 us after the supply ramp at ff_hot. During that time the held output drifts by tens of millivolts a microsecond, and the first reset after enable (4.9 us) left it at 0.399 V against a settled hold baseline of 0.373 V, above the 20 mV threshold. The same deck with the CSA's schematic in place of its layout drifts the same way (the output reaches 0 V 13 us after power-up), so the layout only moved the first reset's result across the threshold.

Attempt 1
   Change: XRIB and XRBN shortened from 300 um to 60 um, tried in the start-up deck at ff_hot on the CSA's schematic, with ``enable`` at 4.3 us. Figure: the bias nodes settled in about 10 us instead of more than 20 us, but the held output still fell from 0.36 V to 0 V between 4 and 7 us, and the disc fired after the first reset. Not adopted, because the sinks' gate capacitance behind the bias mirror still sets a settling time of several microseconds, and a shorter filter costs bias noise.

Next: give the CSA a start-up path that settles its bias within the 16 cycles that the logic waits after enable (for example a switch across XRIB and XRBN that a power-on signal holds closed), or let the logic wait for the CSA bias, and rerun the start-up bench at every corner.

recovery_lsb
------------

This row of the project's own configuration holds the pedestal and the 15,000 e- code after a 118,000 e- hit within 1 LSB of their quiet values. With the CSA extracted it read 2 LSB at ss_cold in the clean-clone CI run of the commit that drew the CSA: the single wide step after the hit (code 236) released the CSA output 3 mV above its quiet value, and the pedestal two cycles later read 23 against 21. The next periodic reset removed the offset.

Attempt 1
   Change: the logic repeats the reset and its blanked cycle after a conversion whose code is 128 or more, and the channel bench's plan waits two more cycles after such a hit. Figure: 1 LSB at ss_cold (pedestal 21 against 21 after the repeated reset), channel bench at ss_cold on the extracted CSA, disc and trim DAC. Adopted. tt and ff_hot are judged in the next whole run.
