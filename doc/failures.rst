Design failures
=

Each failure met while designing the channel is kept here with its cause and its fix.

Disc trim ports left floating
   The first discriminator schematic left its trim current nodes unconnected, so the trim code had no effect. The trim DAC outputs were wired to the first stage's ``tp`` and ``tn`` nodes.

PMOS bias switch without headroom
   A PMOS switch in series with the disc's bias diode left too little voltage for the diode at low supply. The enable switch was moved to the NMOS side of the reference current.

No model for pfet_01v8_lvt at L = 0.15 um
   ngspice stopped with "could not find a valid modelname" because the kit bins pfet_01v8_lvt from L = 0.35 um only. The LVT devices use L of 0.35 um or more.

Weak reset path in strong inversion
   Sized in strong inversion, the weak path's switch injected its channel charge onto the input node at the end of the soft step. The weak path was made a long, narrow device biased near threshold from the bias reference.

Disc enable drifts the CSA baseline
   In the first whole-channel run at tt, the disc's enable kicked the shared bias node by 45 mV and the CSA's PMOS bias by 17 mV. The reset released while they settled, and ``out`` drifted 140 mV in hold, so the channel converted again and again. The logic now resets the CSA only after the disc's bias has settled and raises arm after that reset's blanked cycle, and the CSA is given its own decoupled bias branch.

Switch controls from gates
   ``csa_reset``, ``csa_soft`` and the StrongARM clock were gates over flops that change on the same clock edge, which can glitch once the logic is hardened. Every switch control is now a flop output, and the two controls that need half-cycle pulses (the wide reset step and the StrongARM clock) are the kit's clock-gate cell (``sky130_fd_sc_hd__dlclkp_1``) on ``clk`` and on its inverse, enabled by a flop.

Folded node at the edge of triode
   The folded node sat 115 mV below vdda, so the top sources had almost no saturation margin at low supply. The fold cascode's bias diode was made narrower and the cascodes are low-Vt units, which leaves 0.22 to 0.29 V across the top sources.

Disc cascode without headroom
   The cascode on the disc and trim DAC branch of the bias cell had its gate on the reference node and kept only 0.04 to 0.07 V of margin. A low-Vt diode now lifts the cascode gate above the mirror gate.

Boost through the main cascode moved v(in)
   Passing the reset boost through the main fold cascode raised the folded node by 64 mV, and the input device's drain sensitivity moved v(in) by 0.6 mV. The boost now has switched cascode units of its own, so every cascode keeps its current density.

Boost references at other drain voltages
   The boost's reference and copy units saw different drain voltages, which gave a 0.45 % mismatch and 0.12 mV of v(in) step. Each reference now goes through one cascode unit, with dummy switches matching the switch drops.

Boost switch leakage
   A W = 20 um, L = 0.15 um PMOS boost switch leaked 34 nA into the folded node at ff_hot. The switch was resized.

Boost shared the main bias lines
   Boost units on the main gate lines kicked them when switched and moved the input device's current by 234 nA in hold at tt. The boost has its own diodes and cascode-gate generators.

Weak path far below 3 MOhm
   The weak path measured 1.3 to 1.6 MOhm because the narrow pass device has a lower threshold than its wide bias diode. The bias diode is built from units of the pass device's own size.

Reference noise dominated the ENC
   The 1:18 top mirror multiplied the reference's noise into an ENC of 1000 e- at tt and 85 C. Poly RC filters on the top and sink gate lines and larger reference devices brought it down.

Filtered boost gates held their kick
   RC-filtered boost gates kept the switch-on disturbance for microseconds and left 3.6 mV on v(in) after a full-scale hit. Small boost units with a 3 MHz decoupling pole replaced them, which also keeps their white noise out of the reset term.

Release pedestal at ff_hot
   Large boost switches kicked the sink and folded nodes at the end of the wide step, so the hold baseline sat 60 to 75 mV above the reset point at ff_hot. Smaller switches brought it to 36 mV.

Channel started from a mid-rail operating point
   d_cosim's outputs are not evaluated at the operating point, so the first channel runs solved it with every switch control at vddd/2 or low. The input node floated, ``out`` started near the rail, and the swing at the first clock edges kicked the CSA's filtered bias lines, which settle with a time constant of about 5 us. The hold baseline then drifted by 70 mV/us for tens of microseconds and the disc fired on the drift. Each channel deck now sets the power-up reset state (weak path closed, DAC tracking) for the operating point, as the logic's reset does in silicon, and ``out`` then moved by about 1 mV over 4 us of hold at tt.

SAR comparator decided code 101 wrongly
   The block bench's input at 100.25 LSB gave a wrong decision for two reasons. The output SR latch loaded the two latch nodes unequally, which gave 2.7 mV of hysteresis, and the input pair's gate charge kicked the floating DAC top plate much harder than the vcm side, because the top plate's high-frequency impedance runs through the bottom-plate switches. A replica capacitor on vcm could not match it (the top plate still moved 45 mV against 19 mV on the replica). Both inputs are now held on equal MIM capacitors behind equal switches that open before the latch clock, so the kick is common mode, and the SR latch is driven through equal inverters.

Comparator decisions at the default reltol
   With ngspice's default reltol and a 1 ns maximum step, a held 4.3 mV difference at the comparator was decided wrongly. The SAR block bench runs with reltol = 1e-4.

SAR DAC switches off at ss_cold, 1.62 V
   The standard-threshold transmission gates for vin, vrefh and the top plate were nearly off between 0.8 and 1.1 V at ss_cold, so the plates settled in 94 to 97 ns against 50 ns. The comparator's input switches had the same dead zone. Low-threshold switches are used throughout, and half-size dummies take back the top switch's charge, which had moved every transition by 0.3 mV.

Deciding edge of the periodic reset
   The sequence bench first took the rising edge just before the wide step as the deciding edge. The wide step closes for the high half of the cycle after the falling edge that commits the decision, so the deciding edge is one cycle before the wide step, and the bench now places its hit 50 ns before that edge.

Trim step of 5 mV at tt
   The disc's input pair ran at gm/Id of about 17 and x = 31 I_unit / I_tail was 0.52, so the mean trim step was 5 mV. A W = 16 um, L = 1 um pair and a 29-unit trim diode (x = 0.36) brought it to 2.83 mV.

Disc systematic offset of -8 to -15 mV
   The second-stage mirrors at L = 1 um had unequal drain voltages, mostly in the PMOS mirror. L = 2 um in the second stage removed most of it.

Disc step latency of 34 ns at ss
   Wide diode loads gave the first stage a gain under 1. Loads of W = 1 um, L = 2 um cut the 20 mV step latency to 19 to 21 ns.

Enable kick of 45 to 61 mV on the shared bias
   The disc and trim DAC mirror outputs jumped from 0 V to about 1 V in a nanosecond when enabled, and their gate-drain capacitance coupled into the shared gate. The bias switch's gate now ramps over about 1 us, which leaves a kick of 1.8 mV at ss_cold and 6.3 mV at ff_hot. The logic waits 16 cycles for the disc bias (2.75 us to settle at ss_cold) before the arming reset.

Trip points depended on the ramp rate
   Ramps of 10 and 20 mV/us gave trip points 0.17 to 0.19 LSB apart, against the 0.2 LSB limit. Ramps of 5 and 10 mV/us, after a fast descent to 6 mV above the expected trip, agree within 0.06 to 0.08 LSB.

Mismatch switch failed in a piped ngspice session
   ``alterparam MC_MM_SWITCH`` did nothing, because interactive parameter names are matched against the lower-cased netlist. The benches use lower-case names.

Trim benches too slow
   trim_lsb took 9.5 minutes a corner with a 2 ns maximum step and full ramps, and a trim sample took over 15 s of CPU with the SAR DAC's 401 instances. A 10 ns step, ramps that stop at the trip, and one labelled kit MIM capacitor in place of the DAC in the trim search brought them to under 2 minutes and under 15 s.

Latency read at a fixed gain and trim
   With a fixed gain code and an untrimmed disc, latency read 55.5 ns at ss_cold (11 mV of overdrive at the cap-high corner) and 9.8 ns at ff_hot (the disc fired before the input reached vthr). The latency bench now calibrates the gain and trims the nominal channel first, as test would.

Hold baseline spread of 31 mV over mismatch
   The trim search at ss_cold, 1.62 V, found sample baselines from -46 to +60 mV around the nominal one, far beyond the trim's plus and minus 39 mV. Mismatch samples of one reset step with parts of the CSA switched off showed the cause: the boost's top and sink copies mismatch, v(in) at the end of the wide step spread by 2.7 mV sigma, and each millivolt left about 13 mV in the baseline. The boost now ends inside the wide step through a one-shot in the CSA, so the wide switch alone settles the input device's current before release. The baseline spread is 1.0 mV sigma at ss_cold and 1.2 mV at ff_hot (30 samples each), and it is held by the row hold_baseline_spread.

Larger boost devices for matching
   Boost units of W = 4 um and 12 um at L = 4 um matched better, but their switching kick on the boost gate lines did not settle within the 100 ns wide step, and the baseline after a channel reset came out about 190 mV above the baseline after a long reset. Benches that released only once from a long reset hid this, so the baseline bench runs one real channel reset.

Wide switch held past the end of rst
   Holding the wide switch closed for a delay after ``rst`` fell shortened the weak path's own time, and the ENC at ss_cold and 85 C rose to 877 e-. A shorter RC delay passed the noise row but varied about 2 to 1 between ss and ff and left 23 mV of baseline spread at ff_hot. Ending the boost early replaced it.

Channel decks at the default reltol
   The comparator's block bench needs reltol = 1e-4, so the channel's quiet run at tt was repeated with it. The codes were the same (20, 50 and 50) and the run took 57 % longer, so the channel decks keep the default.

SAR decisions at ff_hot
   At ff_hot the SAR bench decided two of its inputs 0.25 LSB below a level as if they were above it (63.75 gave 127, 100.75 gave 101). The top plate sat 0.17 mV below its ideal value at every trial, because the sampling switch MCN puts more than half of its channel charge on the top plate, and the comparator's own threshold was 0.28 mV, so together they took the whole 0.40 mV that 0.25 LSB gives at the comparator. The nfet dummy MCND is now 0.56 um wide against MCN's 0.84 um. A 0.6 um dummy also passed, and a 0.8 um one overshot and gave five wrong decisions. With 0.56 um the smallest distance between a comparator input and the comparator's threshold is 0.34 mV at tt, ss_cold and ff_hot (sar bench, schematic).

Trim DAC layout: metal1 minimum area and spacing
   The generator's unused gate-contact strips on the short-channel devices were 0.067 um2, under the 0.083 um2 minimum (met1.6). Widening each strip with a metal1 pad then came 0.125 um from the NMOS source and drain strips (met1.2), because the NMOS gate contact sits closer to the diffusion. The pad now grows outward only.

Trim DAC layout: latch-up distance
   With only a tap ring, the inner units of the array were more than 15 um from an n-tap (LU.3). An n-tap strip now runs in every channel between the array's rows.

Trim DAC fault aimed at trim_lsb
   A planted LSB unit at L = 0.8 um carried about 25 units of current and pushed the code 0 trip point below the trim_lsb bench's ramp window, so the bench stopped with an error, which signoff does not count as a catch. A mean step over 4 mV needs more than 124 mV of span, which the window (-40 to +100 mV around the baseline) cannot hold, so no unit-size slip can fail trim_lsb by its figure. The planted slip halves the MSB units in the schematic and the layout alike, and trim_range_above catches it (30.5 to 31.5 mV against at least 39 mV).

Disc layout: overlapping devices
   Tcl's integer division made ``l/2`` zero for L = 1 and 2 um, so devices were placed at the wrong pitch and overlapped, and LVS saw the supplies shorted. The script computes its offsets in floating point.

Disc layout: abutted guard rings and moved diffusion
   Guard rings of unequal height put tap contacts 0.1 um apart (licon.2), the unused bottom gate pads of the 0.15 um devices were under the metal1 minimum area, and the body bars of neighbouring devices stopped 0.05 um apart. The rings now have no contacts on their sides, each device has one gate contact, and bars of equal height are bridged in metal1. Dropping the bottom gate contact moves the generator's diffusion by 0.18 um (PMOS) or 0.155 um (NMOS), so the vias first missed their strips and LVS joined the supplies to the substrate. The offsets are measured from the one-contact devices.

Disc layout seven times slower than its schematic
   The first full layout ran every net to a bundle of metal2 spines at the left edge, and o1, the second stage's high-impedance node, carried 37 fF. The disc's step latency was 98 ns against 14 ns on the schematic. Each net now has a metal4 spine among its own connections, the second-stage devices share one row under the loads with their o1 terminals facing them, and o1 has the nearest track. o1 carries 4.8 fF and the step latency is 27.5 ns at tt.

Latency quantised by the bench's time step
   The latency bench ran its transients with a 10 ns maximum step, and the figure moved in steps of about that size: two disc layouts whose own step latency differed by 0.5 ns read 40.7 and 50.6 ns through the CSA. The two timed runs now use a 0.5 ns maximum step.

CSA layout: generator placement and contacts
   ``magic::gencell`` with an instance name returned 0 and would not place a cell on an exact copy of itself, so each size is generated once, deleted, and placed with ``getcell``. Abutted guard rings overlapped contact arrays that Magic cuts per cell (224 mcon spacing errors), so the rings sit 0.48 um apart with a metal1 bridge. Square vias failed the enclosure rules (via.5a, m2.5, m3.4, via3.5) and are long in one direction. The bottom gate contacts at L = 0.15 um were under the metal1 area minimum and are left out, and the resistor generator left its ends on li, where an mcon is now painted.

CSA layout: serpentine length
   Twelve resistor segments of 24.66 um extracted as 298.55 um, because the bends add length. The segment lengths are corrected, and XRIB and XRBN extract at 299.99 um and XRDL at 159.7 um.

CSA layout: trunks at the block's edge
   Routing every track to a trunk zone at the right edge loaded rdl with up to 114 fF. The boost then stayed on past the release, the hold baseline fell to 362 mV and the input device's current drifted by 705 nA. Each trunk now stands over its own drops, the delay parts sit together, and XCDL is 3.85 um square, so the drawn rdl wiring gives the boost window of the former 5 um unit (48.3 ns extracted against 48.8 ns).

CSA layout: feedback wiring
   The in-out wiring and the units' fringe added 7 to 12 fF to the feedback. With 13 units the loop saw 61 fF and the gain fell by about 12 %. The in and out tracks are shielded, the metal4 straps are narrow, and the feedback is 11 units, which gives 54.3 fF of effective feedback with the bank at code 7, extracted, against 54.1 fF on the former schematic. The schematic alone now has about 11 % more gain than the drawn CSA.

CSA layout: switching tracks across the bias tracks
   The reset, soft and weak-path gate tracks crossed the sink and top gate bias tracks with 0.5 to 2 fF in all, and the input device's current drifted by 79 nA after the soft step. Separate decoupling and logic rows, a quiet and switching track order and wider spacing of the quiet trunks brought the drift to 3 nA.

CSA benches found devices by name
   The noise and stability benches found capacitors and devices by their instance names, which the unit array and the extracted netlist's renumbering break. They now find them by their nets.

CSA loop deck phase
   The loop deck's continuous phase started a full turn away at ff_hot (449.8 deg). The phase at the crossing is wrapped into one turn.

Start-up triggers at ff_hot with the drawn CSA
   With the CSA, disc and trim DAC extracted, every start-up run at ff_hot gave one raw disc excursion right at arm. The CSA's bias filters and its weak-path bias settle for more than 13 us after the supply ramp, and the held output drifts meanwhile, so the first reset after enable left it 26 mV above the settled baseline. The schematic drifts the same way. The row stays open, and doc/attempts.rst records the attempts.

Trim fault measured as a crash
   The planted trim unit slip shrinks the trim step to 2.1 mV, and with the drawn disc the trim_lsb bench's two ramp rates then differed by more than a fifth of the measured step, so the bench stopped with an error, which is no catch. The rate check now holds the two ramps to a fifth of the design step (0.56 mV), which the clean design meets with 0.39 mV at tt.

Hit in the arming reset converted
   A hit that fell in the soft step or the blank of the reset that arms the disc was converted in 44 of 480 cases of the logic bench, because arm rose as the blank ended and the stale-charge check saw the disc low. A flop now holds the stale-charge check until the armed disc is first sampled, which costs one cycle of dead time once per enable.

Second reset after arm
   When the settle count ended during a periodic reset, that reset armed the disc but left the settle request set, so a second reset followed arm (20 of 200 enable cases of the logic bench). The request is now cleared when the disc is armed.

Logic bench on Icarus
   Icarus rejects ``ref`` and queue arguments of functions ("sorry: Reference ports not supported yet"), so the bench reaches its event lists through a selector over module-level queues. vvp could not open its image from a relative run folder, which is now made absolute. In the second-hit sweep, charge left from the previous case read 53 against 49, so each case now starts after a periodic reset.

Flow slack from the wrong path group
   The corner slack script first read the asynchronous path group (80 ns setup, 1.5 ns hold) where the worst paths are 58.3 ns and 0.11 ns. It now takes the worst over every group.

Flow routing at 30 % utilisation
   After the logic fixes, the router needed 27 passes to clear two met2 spacing violations (348 s of CPU). The core utilisation is now 20 %, and the router converges in 3 passes. The platform's KLayout DRC deck runs 4 threads, so the flow runs a copy of it set to one thread.

Reserved word as a model port
   ``soft`` is a reserved word in SystemVerilog, so both simulators rejected the CSA model's port of that name. The model's ports are ``wide_step`` and ``soft_step``.

Model parameters from plusargs
   Icarus does not let ``$value$plusargs`` write an array element, so the DAC weights did not load. Each weight is read into a scalar and copied. Verilator's lint refused delays taken from plusargs (ZERODLY), so the CSA model's time step is a parameter and the disc delay line carries a lint pragma.

Model ramp too slow, and levels on the transitions
   The CSA model stepped every nanosecond through every reset, so a ramp of 4,160 conversions took 16 s in Icarus. It now stops stepping once the charge has drained and the output has settled (8 s). Ramp inputs that fell exactly on ideal transition levels gave code widths of 15 and 17 steps from 1e-9 V residues, so the ramp is offset by half a step.

Model benches waiting for ever
   A model bench could wait for a conversion that never came, and one run of the scans stalled that way. Each bench now stops after a bounded simulated time without its end line, so the run fails.

Pedestal after a full-scale hit
   At ss_cold on the extracted CSA, one wide step after a 118,000 e- hit (code 236) released the CSA output 3 mV above its quiet value, so the pedestal two cycles later read 23 against 21. The next periodic reset removed the offset. The logic now repeats the reset and its blank after a code of 128 or more, which costs two cycles of dead time after such a hit only.

CSA bias start-up
   Every CSA bias gate powered up on the slow side of its diode, behind 10 us filters and a start-up loop through the cascode MPAC, so the sinks were still off at the reset that precedes arm, and at ff_hot the disc fired after arm. The logic now holds a bypass of the filters closed and a bias boost on while the disc is disabled and during most of the settle count, and a switch shorts MPAC while the disc is disabled.

Held output in the rail during the settle count
   While the bias settled, the CSA sat in hold, its output ran to 0 V and the sinks went into triode. The step on the sink node at the settling reset coupled into ``vbnf`` and leaked back through RBN, which moved the baseline after arm. The weak path is now held closed until the bypass opens.

Start-up switches on the filter tracks
   In the first layout of the start-up switches, drops of the switching nets crossed the filter-node tracks, and the drift of the input device's current rose from 3.09 to 9.97 nA at tt 85 C. The start-up switches now have rows of their own.

Sink margin with fast devices at low supply
   The corner crossings found the CSA's output sink 7 mV short of its 0.1 V margin at ff, 85 C and 1.62 V. Lengthening the cascode bias diode MNCB alone did not hold in the wide step, because the boost cascode shares the sink node from its own diode MNCBX. Both diodes are now 7 um long.

Reset phase margin with the disc disabled
   The stability bench once judged the armed reset states only. With the start-up reset and a disabled channel's periodic reset added (disc enable low, the CSA's settle input high or low), the wide step after the boost window kept 35.6 deg at ss_cold, 48.7 deg at tt and 48.5 deg at ff_hot, against 57 deg or more in every armed state (the stability bench through ``signoff sim``, extracted CSA, disc and trim DAC with the schematic bias cell). A low disc enable turns on the bias cell's kick, which lifts the CSA's input device from v(in) = 0.48 to 0.56 V at ss_cold and the loop's unity-gain frequency from 20 to 79 MHz. Neither the filter bypass nor the MPAC short moves the margin. The kick must be off, or far smaller, whenever the wide switch can close with the disc disabled. A diagnostic run at ss_cold with the kick cut from about 8 uA to about 4, 2 and 1 uA (XMKO 4, 2 and 1 um wide instead of 8 um) gave 45.6, 53.1 and 58.0 deg, but the kick also sets how fast the CSA bias starts, so it is left as it is until the start-up is redesigned. Until then pm_reset stays on the pending list.

Latency overdrive at the cap-high corner
   With the overdrive checked, the latency bench failed at ss_cold (extracted CSA, disc and trim DAC): 10,000 e- gave a 37 mV step even at gain code 0, so the disc input ended 17.0 mV over vthr instead of 20 mV. The bench now scales the charge by the ratio of 40 mV to the calibrated step, and fails unless the settled overdrive is within 2 mV of 20 mV. It then read 10,792 e-, 19.96 mV of overdrive and 53.8 ns at ss_cold.

Poly resistors silent in .noise
   The kit's poly resistors model their body as a voltage-dependent resistance, which ngspice treats as a behavioural element: it makes no thermal noise and ignores the temperature coefficients. The noise bench's resistor check passed on the small linear head resistors inside each one. Every .noise deck now gives each poly resistor a noise twin, a linear resistor of the kit value at the corner and temperature whose current a CCCS mirrors across the kit resistor, and the noise bench shows on one resistor that the twin gives 4kT/R and the bare resistor nothing. ENC at 85 C rose from 391 to 496 e- at tt.

iref without compliance
   The cascode gate of the disc and trim DAC branch came from a low-Vt diode stacked on the iref diode, so ``iref`` sat two gate-source voltages above vssa and left 0.29 V for the source that feeds it at ss, 0 C and 1.62 V. ``iref`` now enters the diode MD alone, and the cascode gate comes from its own 0.5 uA branch, a copy of MD turned to vdda by a PMOS mirror into a stacked replica.

Start-up kick and MPAC short in the one settle pulse
   With the bias kick, the MPAC short and the filter bypass all ending at the fall of ``csa_settle``, the kick left ``ibf`` at about nine times its current and the short left ``vbnf`` far above its value, and both then settled through their filters after the bypass had opened. At tt the output ran to 0 V after the settling reset and the disc fired after arm. The kick and the short were removed: a local start-up (MSU, MSUN and MSUP) pulls ``vcp`` down while ``vbnf`` is low, and the pulse now only bypasses the filters and holds the weak path closed.

Bias filters too slow after a supply dip
   The top-gate filter was 2.2 MOhm against about 6 pF of gates and decap, a 13 us time constant, and the sink-gate filter was as slow, so after a supply dip the hold baseline drifted for tens of microseconds with nothing to bypass the filters. RIB and RBN are now 0.28 MOhm and their decaps 4 pF, about 2 us each. In a block run at tt with both supplies dipping to 0 and back over 10 us, every CSA bias line was within 1 mV 9 us after the supplies returned, and the baseline after a reset 20 us after them was within 0.1 mV of its settled value.

Weak path under 3 MOhm with mismatch
   The weak path was 3.29 to 3.70 MOhm over the corners, and one minimum-width device against an 82-unit replica spreads it by about 11.5 % (sigma of ln R), so about one channel in five fell under the 3 MOhm that the reset phase margin needs. MPW's current was lowered from a half to three eighths of a top unit, which sets the weak path to about 4.5 MOhm. Ten fixed-seed mismatch samples of the weak bench on the extracted CSA then gave 3.97 to 5.38 MOhm at tt, 3.87 to 5.35 at ss_cold and 4.66 to 6.08 at ff_hot.

Start-up sense that never settled
   In the first local start-up, the sense node ``st`` was pulled up by about 30 nA and pulled down by a 1 x 1 um device on ``vbnf``. At ss_cold that device was too weak to hold ``st`` at 0 V, so MSU drew current from ``vcp`` and moved v(in) between the wide and the soft step by 0.106 mV, over the 0.1 mV row. MSUN is now 4 um wide, and the step is 0.049 mV.

Reset from a high output left the input node low
   In a supply-dip block run the output came back above 1 V, and each reset from there left v(in) 23 mV under its operating point: the charge that the wide switch shares from ``out`` to the pad drove the folded node to 0 V, and the loop had not recovered from it when the wide step ended. Three or four periodic resets were needed. The clamp MFC, an NMOS from vdda with its gate on vdda, now sources the folded node as it falls, and the same run recovers in one reset (tt, block run on the extracted CSA).

A start-up run that never started, at ss_cold
   Once each start-up run had to convert a closing 15,000 e- hit, the clean-clone run of the channel configuration before the CSA's local start-up failed the start-up bench at ss_cold: ``out`` held at 0 V before the closing charge, against 0.497 V in the quiet run, so the CSA's sinks had never come on after the supply ramp (extracted CSA, disc and trim DAC). The old count of false triggers had passed this case, because a dead output sits below the threshold. The local start-up of the CSA's bias loop (MSU, MSUN and MSUP) is the fix, and the bench keeps the closing hit so that a channel that did not start fails the power-on row.

Requests served before arm
   A request made while the channel was disabled, or while it settled after ``enable``, started a conversion at once, with the disc disarmed and the CSA's start-up aid on. In the logic bench 190 of 260 requests made across the settle count, and every request made while disabled, were served before arm. A request now starts a conversion only while the disc is armed, and waits for arm otherwise.

Pending request stopped the resets
   A pending request cancelled the periodic reset whether or not the disc was armed, and the reset after ``enable`` shared that term. A request held while disabled therefore stopped every periodic reset, and after ``enable`` the channel got no reset and no arm until ``rst_n`` (126 of 128 requests held over two disabled periods broke the 64-cycle spacing in the logic bench). A request now cancels a periodic reset only while the disc is armed, and nothing cancels the reset after ``enable``.

Start-up aid held by a low enable
   ``csa_settle`` was held high for as long as the disc was disabled, which kept a masked channel in its start-up state, and it could rise in the middle of a conversion that was taken just before ``enable`` fell. It is now high only while ``rst_n`` is low and for the first 12 cycles of the settle count, and the count waits for any hit or conversion under way. The logic bench checks that every bypass pulse lasts 12 cycles, that none is high while the channel is disabled, and that ``csa_settle`` never moves between a trigger and its ``valid`` strobe.

Soft-step hit left on the feedback capacitor
   The repeated reset looked only at the disc level taken at the end of the blanked cycle. A hit that fired the disc in the soft step and had drained below the threshold by the end of the blank was neither converted nor reset, and its charge added to the next hit. In the model, 9,000 and 11,000 e- landing 2 ns before and 3 ns after the end of the wide step made the next 15,000 e- hit read 56 to 60 against 49. A flop now keeps the disc level taken at the end of the soft step, and either that level or the one at the end of the blank starts the repeated reset.

busy from a gate
   ``busy`` was the OR of the start term and the converting flop. The start term rose at a trigger cycle's rising edge and fell at its falling edge when a repeated reset overrode a pending request, so ``busy`` pulsed for 100 ns with no conversion (164 times in the logic bench's cases of a disc held high with a request pending). ``busy`` is now a flop on the falling edge that commits the trigger cycle, and it lasts 11 cycles.

Start-up after a supply ramp with the settle pulse alone
   With the bias kick and the MPAC short removed, the start-up bench failed at every corner (extracted CSA, disc and trim DAC): ``out`` held at 0 to 0.03 V before the closing charge. During the settle pulse only the weak path was closed, and while the CSA's bias decaps charged at about their bias current the output ran to 1.5 V. The arming reset then shared that charge onto the input node, which was left at 0.56 to 0.7 V with the loop railed, until the next periodic reset. At ss_cold the sink bias also reached its value only about 6 us after the supply ramp, after the 16-cycle count. The logic now closes the wide step in every cycle of the settle pulse, and the count is 31 cycles with the pulse over its first 27. In the same runs the output then held within 1 mV of the quiet run's baseline after the arming reset at tt, ss_cold and ff_hot.

CI over its time on a slower machine
   The clean-clone run of 31d1667 took 171 minutes on a machine five to seven times slower a simulated microsecond than the earlier ones, and CI, which stops a run at 120 minutes, did not finish it. signoff starts the benches in the order of their first rows, so the sequence bench, whose rows stand in the channel's own configuration, started 75 minutes into the run and then ran its six transients one after another, 15 to 20 minutes each. The channel decks are now solved with KLU (about 30 % less CPU a transient), the sequence bench runs its four cases side by side and starts before the brown-out bench, and the trim DAC step bench, which its planted fault reruns alone at the end, ramps its codes in four processes. The run of 167d6b2 on the same machine took 91 minutes.

Trim search on a baseline that the channel never has
   The trim search took each sample's hold baseline and trip points after the deck's one release from its operating point. No reset in the channel starts there: the arming reset and every periodic reset follow hold, and the soft step is shorter than the weak path's time constant, so what a reset leaves depends on the sample. The hold-baseline sigma read 1.23 mV at ss_cold in the run of 167d6b2 and the untrimmed spread 7.27 mV, against 11.8 mV of hold baseline over 24 whole-channel samples with the logic (``channel_baseline`` bench, reltol 1e-4). Two more faults stood behind the first. At the default reltol the baseline that a reset from hold left in the block deck followed the time step (458, 526, 493 and 499 mV at steps of 10, 5, 2 and 1 ns, nominal ss_cold), and at 1e-4 it was still up to 5 mV off at 10 ns; at 1e-5 it lies within 0.7 mV of a 1 ns run. And the one capacitor that stood for the SAR DAC's tracking load doubled the spread after a reset from hold: 17.1 mV sigma over 50 samples at ss_cold, against 8.1 mV with the DAC in full (same seeds), and one sample sat 64 mV over the nominal, beyond the trim's reach. The trim search now takes each sample through the end of the start-up count, the arming reset and a periodic reset, with the SAR DAC in full and reltol 1e-5, and ramps every code in hold after that reset, in one transient.

Trim search on other mismatch samples than the channel's
   The trim search's deck instantiated the bias cell, the kit drivers, the CSA, the SAR DAC, the disc and the trim DAC, in that order, where the channel top instantiates the bias cell, the CSA, the disc, the trim DAC, the SAR DAC and the comparator. ngspice draws each device's mismatch in netlist order (seen on a small deck of nested subcircuits, which drew the same values wrapped and flat), so each seed gave the trim search other devices than the channel's: seed 10 holds the whole channel's baseline about 42 mV over the nominal's at ss_cold, and left the old trim deck's baseline 0.5 mV under that deck's nominal. The search also ran at gain code 3, where calibration keeps code 0 at ss_cold and 6 at ff_hot. The channel top now holds ``channel_core``, first, and ``channel_logic``; a logic deck records what ``channel_logic`` drives the core with, from the supply ramp, and the trim search drives ``channel_core`` with that recording at the calibrated code, at reltol 1e-4 with a 5 ns step as the channel benches run, from its operating point inside the settle count's last wide step; against the whole start-up from the supply ramp, that start moved the nominal core and samples 1 and 4 by under 0.15 mV and the far samples 10 and 19 by 4.1 and 3.4 mV, and it takes a hold in about half the CPU time. On eleven samples at ss_cold, 1.62 V, gain code 0, the whole channel (``channel_baseline``, reltol 1e-4) and the trim search's core (reltol 1e-5, 10 ns) read, in mV: sample 1 500.0 and 503.7, 2 501.1 and 498.4, 3 492.7 and 493.1, 4 506.2 and 510.8, 5 491.2 and 491.1, 6 501.7 and 502.9, 7 488.6 and 488.6, 10 538.9 and 536.1, 13 520.7 and 517.7, 15 522.1 and 515.1, 19 539.3 and 542.1. The far samples are the same ones in both. Over samples 1 to 32, the whole channel and the trim search as CI runs it (reltol 1e-4, 5 ns, from the last wide step) differ by 2.6 mV rms and at most 6.4 mV, with a correlation of 0.98, and spread 13.55 and 14.04 mV sigma. What is left between them comes from the solver, not the circuit: on sample 4 the core read 510.3 to 510.8 mV at steps from 10 to 0.5 ns and the channel 506.0 to 506.2 mV at reltol 1e-5 and 1e-4, each settled; the core with ``channel_logic`` running beside it, its outputs into nets that nothing reads, read 506.3 mV; and the gear method moved the core's baseline by 4.6 mV and the channel's by 1.2 mV. The baseline after a reset from hold thus carries about 5 mV of the solver's own uncertainty a sample at ss_cold, gain code 0.

Boost window past the middle of the wide step at slow corners
   The trim search on the channel core missed trim_residual at ss_cold with 2.45 LSB, because sample 10 held its baseline 40.8 mV over the nominal's. Probes of the core at ss_cold, 1.62 V, gain code 0, showed the cause. XRDL (160 um, at the high resistor corner) and XCDL (at the high capacitor corner) ended the boost 70 ns into the 100 ns wide step on the nominal core and 75 to 76 ns on samples 4, 10 and 19, and the boost's switches kicked the folded and sink nodes as it ended. The wide switch then had under 30 ns to settle v(in), which was still 0.2 mV (nominal), 1.0 mV (sample 4) and 1.9 to 2.0 mV (samples 10 and 19) under its hold value as the switch opened. In hold the input node carries about 37 times the feedback capacitance, so out moves about 37 mV for each millivolt that v(in) still has to settle, and the baselines read 497.2, 511.9, 538.0 and 545.6 mV. The same netlist with XRDL at 100 um ended the boost at 45 to 48 ns and read 497.7, 495.1, 492.7 and 493.3 mV. XRDL is now 100 um (99.65 um extracted, 0.73 MOhm at tt in ngspice), drawn in six segments. The whole channel with its logic then held samples 10 and 19 at 495.81 and 495.68 mV, against 495.9 and 495.5 mV on the trim search's core. With the shorter window the channel bench through ``signoff sim`` read recovery_lsb 1 LSB at every corner (0 before), overload_recovery_lsb 1 LSB at tt and 7 LSB at ff_hot (3 and 4 before), and the brown-out bench read 1 LSB at ss_cold (2 before).
