Attempts on open rows
=====================

A locked row that is still missed is kept in ``signoff/pending`` with its best figure. Each attempt to meet it is recorded here with what was changed and the figure that it gave. A row may be marked out of reach only after three recorded attempts.

power_on_triggers
-----------------

The start-up bench ramps the supplies, releases ``rst_n``, raises ``enable`` at eight clock phases and counts every disc excursion and valid strobe until 26 cycles after the last input change. With the CSA, disc and trim DAC extracted, the clean-clone CI run at the commit that drew the CSA gave 0 triggers at tt and ss_cold and 32 at ff_hot, one in each run. None of them converted, because the logic resets again while the disc is still high after its blank.

The CSA's bias nodes are the cause. The filtered bias ``ibf`` (through XRIB), the filtered sink bias ``vbnf`` (through XRBN) and the weak-path gate ``vgw`` were still moving 13 us after the supply ramp at ff_hot. During that time the held output drifts by tens of millivolts a microsecond, and the first reset after enable (4.9 us) left it at 0.399 V against a settled hold baseline of 0.373 V, above the 20 mV threshold. The same deck with the CSA's schematic in place of its layout drifts the same way (the output reaches 0 V 13 us after power-up), so the layout only moved the first reset's result across the threshold.

Attempt 1
   Change: XRIB and XRBN shortened from 300 um to 60 um, tried in the start-up deck at ff_hot on the CSA's schematic, with ``enable`` at 4.3 us. Figure: the bias nodes settled in about 10 us instead of more than 20 us, but the held output still fell from 0.36 V to 0 V between 4 and 7 us, and the disc fired after the first reset. Not adopted, because the sinks' gate capacitance behind the bias mirror still sets a settling time of several microseconds, and a shorter filter costs bias noise.

A diagnostic deck of the start-up (one enable phase, the bias nodes saved) then showed that the bias block's own nodes settle within 0.12 mV by 3 us, and that the CSA's internal bias chain is the cause. Every CSA bias gate powers up on the slow side of its diode, pulled to a rail by its decoupling capacitor and slewed by about 1 uA, behind the 10 us filters, and ``vbn`` needs the cascode MPAC on, which needs ``vcp`` low, which needs ``vbnf`` up. 4.7 us after the ramp, just before the settling reset, ``vgw`` was still 787 mV, ``ibx`` 634 mV and ``vcn`` 593 mV from their settled values at ff_hot, and more at tt and ss_cold. The sinks were off at every corner, and at tt and ss_cold the output happened to sit below its settled value, which is why those corners gave no trigger.

Attempt 2
   Change: switches across XRIB and XRBN closed by a settle signal, and a boost of about 8 uA into the CSA's bias while the disc is disabled, in the deck at ff_hot on the CSA's schematic with the settle signal from a source. Figure: ``ibf`` settled (0.5 mV), but ``vbnf`` was still 132 mV, ``vcp`` 560 mV and ``ibx`` 180 mV off at 4.7 us, and the disc fired after arm.

Attempt 3
   Change: as attempt 2, with a switch that shorts MPAC while the disc is disabled, to break the start-up loop. Figure: every bias node within 1.2 mV at 4.7 us on the schematic at ff_hot, but the disc still fired after arm. The output sat in hold through the settle count and ran to 0 V, its sinks went into triode, and the step on the sink node at the settling reset coupled into ``vbnf``, so ``out`` drifted 90 mV in 0.4 us after the reset.

Attempt 4
   Change: as attempt 3, with the weak path held closed while the bias settles, from the logic (``csa_settle`` high in reset, while the disc is disabled and for the first 12 of the 16 settle cycles, and ``csa_soft`` high in idle meanwhile). Figure: the output after the settling reset within 0.3 mV of its value after the next periodic reset, schematic at ff_hot. tt and ss_cold were flat in the deck too.

Attempt 5
   Change: attempt 4 drawn, with the new switches in the CSA's existing switch rows. Figure: 0 false triggers in all 32 start-up runs at ff_hot on the extracted CSA, but the drift of the input device's current rose from 3.09 to 9.97 nA at tt 85 C (limit 10), because drops of the switching nets crossed the filter-node tracks. Not adopted.

Attempt 6
   Change: the start-up switches in rows of their own, away from the switching nets. Figure: 0 false triggers in all 32 start-up runs at ff_hot on the extracted CSA, disc and trim DAC, and a drift of 3.22 nA at tt 85 C. Adopted. The CSA's area grew from 53,384 to 58,168 um2.

With attempt 6 the start-up bench gave 0 false triggers in all 32 runs at tt and at ss_cold as well, on the extracted CSA, disc and trim DAC (``signoff sim`` of the start-up bench at each corner). The row is met at every corner.

recovery_lsb
------------

This row of the project's own configuration holds the pedestal and the 15,000 e- code after a 118,000 e- hit within 1 LSB of their quiet values. With the CSA extracted it read 2 LSB at ss_cold in the clean-clone CI run of the commit that drew the CSA: the single wide step after the hit (code 236) released the CSA output 3 mV above its quiet value, and the pedestal two cycles later read 23 against 21. The next periodic reset removed the offset.

Attempt 1
   Change: the logic repeats the reset and its blanked cycle after a conversion whose code is 128 or more, and the channel bench's plan waits two more cycles after such a hit. Figure: 1 LSB at ss_cold (pedestal 21 against 21 after the repeated reset), channel bench at ss_cold on the extracted CSA, disc and trim DAC. Adopted. tt and ff_hot are judged in the next whole run.

csa_saturation_margin_fast
--------------------------

This row of the project's own configuration came from the corner crossings: the CSA's output sink kept 0.093 V of saturation margin with fast devices at 85 C and 1.62 V, against the 0.1 V that every current source keeps at ss_cold. The sink node sits one gate-source voltage of the cascode below ``vcn``, which the narrow diode MNCB sets.

Attempt 1
   Change: MNCB alone from L = 6 to 7 um, in an operating-point deck at ff_hot 1.62 V on the schematic. Figure: 0.115 V in hold, but 0.102 V in the wide step, where the boost cascode MNC2 holds the shared sink node from the lower ``vcnx``. Not adopted.

Attempt 2
   Change: MNCB and MNCBX both from L = 6 to 7 um, in the schematic and the layout. Figure: 0.114 V at ff_hot 1.62 V and 0.136 V least margin at ss_cold, stability bench on the extracted CSA. pm_reset, pm_hold, the hold baseline and the ENC moved by less than 0.1 deg, 0.1 mV and 0.3 e-. Adopted. The sink cascodes MNC and MNC2 keep 0.095 V and 0.087 V at ff_hot at the bench's operating point (out equal to in), 0.112 V at the real hold baseline. They are not current sources, and they stay saturated.

enc_stretch
-----------

The stretch row asks for an ENC of 500 e- or less at 85 C at the worst corner, with every poly resistor's thermal noise by its noise twin. With the twins in place and no other change, the noise bench gave 496 e- at tt, 536 e- at ss_cold and 470 e- at ff_hot, all at 85 C, on the extracted CSA and the bias cell's schematic. The twin of RIB alone gave 620 uV of the 1,137 uV of hold noise at tt.

Attempt 1
   Change: RIB and RBN from 2.2 to 0.55 MOhm and the decaps MCIB and MCBN from 10 x 10 to 20 x 20 um, a quarter of the resistance and four times the decap. Figure: 481 e- at tt, 85 C, hold noise 1,090 uV. Why: the 18 top gates carry about 5 pF of their own, so the capacitance on ``ibf`` grew from about 6 to 9 pF, not four times, and the filtered resistor noise is close to kT/C of that node. Kept for the faster filter.

Attempt 2
   Change: RIB and RBN 0.28 MOhm, for a 2 us filter that settles by itself after a supply dip, and the bias cell's MD and MOCSA from 8 x 16 to 10 x 20 um for less 1/f noise in the CSA's copy of iref. Figure: hold noise 1,147 uV at tt, 85 C. Why: the wider filter band passes more of the reference's noise, which the larger MD and MOCSA only partly offset. Kept for the supply-dip recovery.

Attempt 3
   Change: none to the filters; the weak path was raised from 3.3 to about 4.5 MOhm for its mismatch spread (weak_path row). Figure: 534 e- at tt, 578 e- at ss_cold and 504 e- at ff_hot, all at 85 C (noise bench, extracted CSA, schematic bias). Why: the soft step's time constant grew to 173 ns at tt and 249 ns at ss_cold, so the 100 ns soft step leaves more of the wide step's charge. With the ss_cold figures (hold 312 e-, weak step 260 e-, wide step 666 e-, 249 ns), 500 e- needs a soft step of about 190 ns, a whole clock cycle; tt needs about 130 ns and ff_hot about 105 ns. The soft step's length is set by the logic and was not changed.

overload_recovery_lsb
---------------------

A 1,000,000 e- hit, then a 15,000 e- hit 30 cycles later, in a channel deck of ``olepad.channeldeck`` at tt (quiet 15,000 e- code 43 on the extracted CSA). Before any change, the overload drove ``out`` to 1.76 V and the folded node to vdda, the top sources left saturation and ``ibf`` was kicked 20 mV. The reset after the overload's conversion left ``ibf`` 15 mV low, the baseline then fell 170 mV in 15 cycles, and the later hit gave no strobe.

Attempt 1
   Change: MFC, an NMOS from vdda with its gate on vdda that sources the folded node when the input device pulls it far down. Figure: the supply-dip block run recovers in one reset (baseline within 0.1 mV at the first reset 20 us after the supplies return, tt), but the overload still gave no strobe for the later hit. Why: the kick on ``ibf`` comes while ``out`` sits at the rail, before the reset.

Attempt 2
   Change: MOC, a low-Vt PMOS from ``out`` to vssa with its gate on ``vcn``, which conducts as ``out`` nears the fold cascodes' limit. Figure: as drawn (body on vdda, extracted CSA) the overload held ``out`` at 1.56 V and the folded node at 1.65 V, ``ibf`` moved 3 mV instead of 20 mV, the pad was back within 0.6 mV after the first reset, and the later hit converted once with no strobe before it, at code 39 against 43 quiet (4 LSB). Why: ``ibf`` was still 2.8 mV low at the reset, and the baseline fell 15 mV over the next 14 cycles as it recovered. A 0.1 mV error on ``ibf`` at the reset moves the held baseline by about 1 LSB, so the top gates must be isolated further from the folded node's swing, for example by a cascode on the top sources, which the 0.24 V of margin above them does not allow as built.

A hit of the wrong polarity is not cleared before the next periodic reset: with -1,000,000 e- the output sat at 0 V and the pad 84 mV high until the periodic reset 36 cycles later, and the 15,000 e- hit 30 cycles after the overload was absorbed. No circuit change can clear it earlier, because the disc never fires. That run was followed only up to the periodic reset. The datasheet, under Overload, says what a large charge of that polarity does after it.

Attempts not in this tree
-------------------------

The commits from c20bc44 to 897c053 hold two repairs that are not in the tree, because the whole CI run of 4e9e77b put the locked code_15k row under its limit at ss_cold (doc/ci_time.rst).

brownout_recovery_lsb, attempt 1 and 2
   The brown-out bench read 2 LSB at every corner in the run of b0ae820 with no fault. A copy of its deck at tt with the CSA's and bias cell's nodes saved showed every bias line back within 0.02 mV long before the measured pair. The quiet pedestal follows the arming reset, which releases ``out`` 3.4 mV lower than any later reset, because the falling ``csa_settle`` couples about 2 fC onto ``ibf`` (1.32 fF extracted from ``settle`` to ``ibf``) 0.8 us before that reset. MSBD, an NMOS dummy on ``ibf`` with its gate on ``settle_b``, W = 0.42 um, gave 0, 0 and 1 LSB at tt, ss_cold and ff_hot at L = 0.5 um and again at L = 0.7 um (brownout bench on the extracted CSA, disc and trim DAC, no fault). At L = 0.7 um the arming reset released within 0.35 mV of the later resets.

overload_recovery_lsb, attempt 3
   At ss_cold the clamp of attempt 2 held ``out`` at 1.54 V and the folded node 55 mV under vdda, ``ibf`` was 8 mV low at the release and the later hit never fired the disc. MOC from ``out`` to ``in`` with its gate on ``vcp`` (0.42 x 0.5 um) gave overload_recovery_lsb 0, 0 and 1 LSB at ss_cold, tt and ff_hot in single-corner channel benches without MSBD, but the overload's own conversion read 63 to 132 instead of 255. In the whole CI run of 4e9e77b, with MSBD, it read 1, 2 and 1 LSB at tt, ss_cold and ff_hot. At L = 1 um the overload read 255 at every corner and the row read 1, 2 and 1 LSB. The row stays pending after three attempts.


trim_residual and hold_baseline_spread
--------------------------------------

With the trim search on the channel core driven by its logic's recorded start-up, the clean-clone CI run of d22ed3b read trim_residual 2.45 LSB at ss_cold, 1.62 V (sample 10, whose untrimmed threshold lay 50.5 mV under the target), and a hold-baseline sigma of 12.39 mV there (limit 8 mV). Both rows were met at ff_hot.

Attempt 1
   Change: XRDL from 160 to 100 um, drawn in six segments instead of eight, so that the boost ends 43 to 48 ns into the wide step at ss_cold instead of 70 to 76 ns (doc/failures.rst, "Boost window past the middle of the wide step at slow corners"). Figure: at 1.62 V the worst residual is 0.49 LSB at ss_cold and 0.56 LSB at ff_hot, the hold-baseline sigma 2.21 and 1.61 mV, and the untrimmed errors -14.6 to +20.9 mV and -16.4 to +16.1 mV over the 50 samples of each corner (clean-clone CI run of 4d1d82e, extracted CSA, disc and trim DAC, schematic bias cell, SAR DAC and comparator). Adopted. Both rows are met.
