# olepad

olepad is a self-triggered readout channel for one pad of a pixelated gas time-projection-chamber chip, in SKY130 1.8 V devices. A pulsed-reset charge-sensitive amplifier (CSA) integrates the pad charge on a 40 fF MIM capacitor at 4 uV per electron, a trimmed continuous-time discriminator fires 20 mV (5,000 e-) above the CSA baseline, and an 8-bit SAR ADC converts the held CSA output at 2 mV per LSB in eleven 5 MHz clock cycles. SystemVerilog control sequences the trigger, sample, eight decisions and a two-step CSA reset, and resets the CSA every 64 cycles without a hit. The channel carries the architecture of LArPix (D. A. Dwyer et al., "LArPix: Demonstration of low-power 3D pixelated charge readout for liquid argon time projection chambers") to 1.8 V devices, from 0 to 85 C and from 1.62 to 1.98 V.

```
 pad ──┬───────────────────┐
 1 pF  │  ┌──── Cf ────┐   │
       └──┤    CSA     ├───┴── out ──► disc + trim DAC ──► hit ──► channel_control
          └ wide + weak reset ┘          ▲ vthr, trim[4:0]          (SystemVerilog)
                                │                                      │
                                └──► SAR DAC ──► StrongARM ──► decision┘
 iref ──► bias ──► every block's bias current          code[7:0], valid ◄┘
```

The worst figure of every row at each corner (tt: typical, 1.8 V, 27 C; ss_cold: slow, 1.62 V, 0 C; ff_hot: fast, 1.98 V, 85 C, each row at the conditions that it names):

<!-- results by corner: written by `make results` (olepad/results.py); do not edit by hand -->

Run: the clean-clone .ci/run of commit 4d1d82e (empty HOME, 8 cores), in 74 minutes. It ended SIGNOFF PASS for csa, disc and trim_dac and SIGNOFF OPEN for olepad, whose only misses are the rows of signoff/pending (overload_recovery_lsb, which printed no value at ss_cold, overload_next_strobes and brownout_recovery_lsb).

| Row | Unit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Pedestal-subtracted code for 15,000 e-, typical | LSB | 31 |  |  | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal-subtracted code for 15,000 e- | LSB | 31 | 28 | 30 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Self-triggered conversions for one 15,000 e- pulse | hits | 1 | 1 | 1 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Clock cycles from trigger to the end of CSA reset | cycles | 11 | 11 | 11 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Triggers during supply ramp with enable low, and after enable with no charge | hits | 0 | 0 | 0 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Threshold error after trim, 50 mismatch samples | LSB |  | 0.0161 to 0.4878 | 0.0088 to 0.56 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Untrimmed threshold spread, sigma | mV |  | 6.807 | 6.618 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Trim DAC LSB, mean step | mV | 2.802 | 2.76 | 2.989 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| ENC estimate from .noise in hold plus reset kT/C, 85 C | e- | 533.9 | 578 | 504.4 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| ENC estimate, stretch | e- | 533.9 | 578 | 504.4 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trigger latency at 20 mV overdrive | ns | 51.64 | 53.7 | 54.41 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA phase margin in reset | deg | 60.28 | 61.08 | 59.2 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA phase margin in hold | deg | 90.37 | 95.81 | 90.75 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Idle analog power | uW | 66.29 |  |  | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Model code against transistor code, 15,000 e- | LSB | 1 | 1 | 1 | model against extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| ADC INL from the model, DAC weights from mismatch samples | LSB | 0.0622 to 0.125 |  |  | model, with DAC weights from schematic sar_dac, sar_comparator |
| Self-checking logic bench failures | failures | 0 |  |  | control logic and model |
| Outputs unknown after reset | outputs | 0 |  |  | control logic |
| Worst setup slack, slow corner, 5% derate | ns | 58.71 |  |  | routed control logic |
| Worst hold slack, slow corner, 5% derate | ns | 0.7712 |  |  | routed control logic |
| Worst setup slack, fast corner, 5% derate | ns | 59.52 |  |  | routed control logic |
| Worst hold slack, fast corner, 5% derate | ns | 0.0915 |  |  | routed control logic |
| Routing, DRC and antenna violations after the flow | violations | 0 |  |  | routed control logic |
| On-chip variation derate used in the flow's timing | % | 5 |  |  | routed control logic |
| Pedestal codes 2, 8 and 40 cycles after a reset release, largest minus smallest | LSB | 1 | 1 | 1 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal and 15,000 e- codes after a 118,000 e- hit against their quiet values, worse of the two | LSB | 1 | 1 | 1 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| 15,000 e- code 30 cycles after a 1,000,000 e- hit against the same hit as far from a quiet reset | LSB | not measured |  |  | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Valid strobes from the end of the overload's conversion to that of the 15,000 e- hit after it | strobes | 1 | 0 | 1 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Conversions of a hit whose disc fires 50 ns before the edge that decides a periodic reset | hits | 1 |  |  | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Code of that conversion against one of the same charge whose disc fires three cycles earlier | LSB | 0 |  |  | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Valid strobes from 15,000 e- hits 5 ns and 50 ns into a soft reset step | strobes | 0 |  |  | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| 15,000 e- code after 11,000 e- lands 5 ns into a soft reset step, against the quiet code | LSB | 1 |  |  | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal and 15,000 e- codes from 20 us after both supplies dip to 0 and return over 10 us, against quiet, each 50 cycles after a reset release | LSB | 2 | 1 | 2 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Measured conversions of the brown-out run sampled too soon after a reset release or the supplies' return, missing or joined by another strobe | faults | 0 | 0 | 0 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal-subtracted 15,000 e- code with vdda and vddd at 1.62 and 1.98 V either way round, worse change from the nominal supplies | LSB | 1 |  |  | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Analog power with enable lowered after start-up, mean over two periodic-reset periods | uW | 50.53 |  |  | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| vdda less v(iref) in idle, left for the on-chip mirror that feeds iref | V |  | 0.9443 |  | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Wrong comparator decisions for inputs 0.25 LSB from a DAC level | decisions | 0 | 0 | 0 | schematic sar_dac, sar_comparator |
| Comparator clock to latch decision, worst over every decision of the SAR bench | ns | 1.384 | 1.923 | 1.17 | schematic sar_dac, sar_comparator |
| Comparator offset at the DAC top plate, from a rising and a falling ramp | mV | 0.1536 | 0.04321 | 0.1481 | schematic sar_dac, sar_comparator |
| Top plate within 0.25 LSB of its final value after a bit edge | ns | 7.621 | 34.25 | 3.646 | schematic sar_dac, sar_comparator |
| v(in) with the reset boost on against the soft step | mV | 0.04359 | 0.04888 | 0.02447 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Least vds - vdsat of the CSA and bias current sources | V |  | 0.1356 |  | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Least vds - vdsat of the CSA and bias current sources, fast devices at low supply | V |  |  | 0.1141 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Input device current (top less folded branch) after the soft step, disc enabled before release | nA |  | 3.494 |  | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA output in hold after a reset release | V | 0.4466 | 0.4923 | 0.3771 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Weak reset path resistance in the soft step, every fixed-seed mismatch sample | MOhm | 3.58 to 5.422 |  |  | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Hold baseline after a periodic reset from hold, sigma over the trim search's mismatch samples | mV |  | 2.205 | 1.606 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Current noise of one kit poly resistor with its noise twin, against 4kT/R of the kit value at the corner | 4kT/R | 1.001 | 1.001 | 1.001 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trim reach under the 20 mV target, from the code 0 threshold | mV | 45.57 | 42.08 | 51.64 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trim reach over the 20 mV target, from the code 31 threshold | mV | 41.31 | 43.48 | 41.02 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Untrimmed threshold error of each mismatch sample | mV |  | -14.58 to 20.94 | -16.42 to 16.12 | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Largest excursion of the disc's first-stage nodes during the latency charge | mV | 16.3 | 16.24 | 16.53 | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Codes that the model never gives on a ramp of 16 steps a code, DAC weights from sar_dac | codes | 0 | 0 | 0 | model, with DAC weights from schematic sar_dac, sar_comparator |
| Missing codes as above, DAC weights from each mismatch sample of sar_dac | codes | 0 |  |  | model, with DAC weights from schematic sar_dac, sar_comparator |

Trim margin, on the trim search's channel core: the least reach of the trim DAC step bench, 41.02 mV (rows trim_range_below and trim_range_above, every corner), is 6.03 sigma at ss_cold and 6.20 sigma at ff_hot of the untrimmed spread, and the largest untrimmed error of the 100 samples is +20.94 mV (row untrimmed_error).

<!-- end of results by corner -->

## Quick start

```
python3 -m pip install -r requirements.txt
make test
```

The first command installs the Python packages that the benches and tests import. The second netlists the xschem leaves, draws the layouts, builds the control logic for ngspice's d_cosim, runs the pytest cases, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `make sim` converts a pedestal and a 15,000 e- hit at the typical corner in one transient of about a minute, prints their codes and plots the run into `build/channel_tt.png`. `make doc/channel_tt.png` redraws the datasheet's picture from the whole channel bench.

The project needs these tools on the PATH: ngspice (with d_cosim and vlnggen), Verilator, Icarus Verilog, Magic, Netgen, KLayout, xschem with the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), describes the channel for its user: ports, operation, results by corner, curves, layout and what changed against LArPix.

[doc/results.md](doc/results.md) holds signoff's own tables (spec/table.md) of a whole run of each configuration, written by `make results`. Its Netlist column names the netlists of every figure: the extracted layout for the CSA, disc and trim DAC, and the schematic for the bias cell, the SAR DAC and the comparator. The run, its commit and its verdicts are named at the top of that file. `signoff/pending` lists every item that is still open.

The real-number model's curves (INL and DNL, S-curves and the trim scan) are redrawn by `make scans`, outside CI, and recorded in [doc/linearity.rst](doc/linearity.rst) and [doc/scans.rst](doc/scans.rst). `make flow` runs the control logic through the kit's OpenROAD flow on its own.

The corners of the specification are crossed in [doc/crossings.rst](doc/crossings.rst) (`make crossings`, outside CI). A locked row that is still missed keeps its attempts in [doc/attempts.rst](doc/attempts.rst), and each design failure, with its cause and fix, is in [doc/failures.rst](doc/failures.rst). CI's run time is in [doc/ci_time.rst](doc/ci_time.rst).

### Threshold trim

The trim DAC reaches at least 39 mV below and above the 20 mV target (rows trim_range_below and trim_range_above). That range was sized from a 50-sample run at 1.62 V, ss_cold and ff_hot, on a trim bench that did not draw the channel's mismatch samples. The trim search records the channel's logic through start-up from the supply ramp and drives each mismatch sample's `channel_core` with that recording, from the settle count's last wide step through the arming reset to hold 9 cycles after the first periodic reset. `channel_core` comes first in the channel top, so a seed draws the same devices there as in the whole channel. The search runs at the gain code that calibration keeps at the corner (0 at ss_cold, 6 at ff_hot), with vthr at the nominal hold baseline + 20 mV, and ramps every trim code in that hold. In the run named in doc/results.md, at 1.62 V, the hold baseline spreads 2.21 mV sigma at ss_cold and 1.61 mV at ff_hot (row hold_baseline_spread, limit 8 mV), and the untrimmed threshold 6.81 and 6.62 mV. The untrimmed errors lie from -14.6 to +20.9 mV at ss_cold and from -16.4 to +16.1 mV at ff_hot (row untrimmed_error), inside the trim's reach. After trim every sample lies within one trim LSB of the target, the worst at 0.49 LSB at ss_cold and 0.56 LSB at ff_hot (row trim_residual, limit 1 LSB), with codes 9 to 21 kept at ss_cold and 11 to 21 at ff_hot. The whole channel with its logic at ss_cold, 1.62 V, gain code 0 (`python3 -m olepad.channel_baseline`, the bench of sim/olepad.toml, run on the netlists and sample headers that signoff writes for that commit) holds the nominal and samples 1 to 8, 10 and 19 within 0.36 mV of the trim search's core in that run, with an rms difference of 0.21 mV.

## Layout

The CSA, the discriminator and the trim DAC are drawn, each by one Magic script in `layout/` that places the kit's device generators and paints its wires and MIM units. `make` writes their GDS into `build/gds/`. Each has its own configuration of kind analog (`signoff/csa.toml`, `signoff/disc.toml`, `signoff/trim_dac.toml`) with the three corners of the specification, DRC in KLayout and Magic, LVS, extraction and one row on the block alone. `signoff/olepad.toml` names their layouts, so every channel row runs on the extracted blocks. `make doc/csa_layout.png` and the like redraw the pictures.

| Block | Matching | Own row | Picture |
|---|---|---|---|
| csa | The 18 top sources in one row, nine each side of the reference diode and MPA, the four sink units two each side of the input device, dummies at the row ends, feedback and gain bank as 1 x 1 um MIM units in a ring of dummy units | phase margin in hold, loop gain from the closed-loop response | [csa](doc/csa_layout.png) |
| disc | PMOS input pair as a cross-coupled quad with dummy rows, tail and loads in matched rows | latency of the disc alone for a 20 mV step | [disc](doc/disc_layout.png) |
| trim_dac | 31 units and a dummy in a common-centroid array, diode units interleaved, a ring of dummy units | DNL of the output current over the 32 codes | [trim_dac](doc/trim_dac_layout.png) |

## Planted faults

Each patch in `tests/faults/` is a deliberate test bug that `signoff run` applies to a copy of the project, as a `[[fault]]` entry, and that a row must catch.

| Patch | Slip | Caught by |
|---|---|---|
| `dac_bit_short.patch` | bit 6 of the SAR DAC one unit short (63 units), from a bus range typed one short | missing_codes (signoff/olepad.toml, from the model's linearity ramp) |
| `periodic_reset_cancel.patch` | a hit in the first synchroniser flop no longer cancels the periodic reset | logic_bench (signoff/olepad.toml) |
| `trim_unit_size.patch` | MSB trim units at half width in the schematic and the layout alike, so LVS matches | trim_range_above (signoff/olepad.toml) |
| `disc_inverter_apart.patch` | disc output inverter's PMOS placed in the top row, away from its NMOS; the wires to it couple o1 and hb by 9 fF (0.15 fF as drawn), across the inverter's gain, and LVS still matches | latency of the disc alone (signoff/disc.toml): 77 to 85 ns over the corners on the extracted disc, against 26 to 31 ns as drawn |

Extraction gives capacitance only, and the mismatch rows draw the kit's random mismatch, which does not depend on where a device is placed. No row therefore sees how well a drawn pair matches: a disc input pair drawn uncrossed, or a trim unit moved out of its common centroid, passes DRC and LVS, and the offset that a gradient would give it is never simulated.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bias, csa, disc, trim_dac, sar_dac, sar_comparator |
| `cells/` | Channel top in SPICE, with the kit's standard cells and the d_cosim instance |
| `rtl/` | Control logic and its d_cosim wrapper |
| `model/` | Real-number SystemVerilog model of the CSA, disc, SAR DAC and comparator, around the control logic |
| `flow/` | OpenROAD flow settings and constraints of the control logic |
| `benches/` | ngspice decks of block benches, and the SystemVerilog benches of the model and the logic |
| `olepad/` | Python package of the command benches and their measurements |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `sim/` | Configuration of `make sim`'s one conversion, kept out of CI's sign-off runs |
| `layout/` | Magic scripts of the drawn blocks, and the script that pictures them |
| `crossings/` | Configuration of the corner crossings |
| `doc/` | Design review, design failures, results, crossings, CI time and plots |
