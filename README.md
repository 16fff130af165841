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

The trim DAC reaches at least 39 mV below and above the 20 mV target (rows trim_range_below and trim_range_above), sized from the 50-sample run at 1.62 V, ss_cold and ff_hot. In the run named in doc/results.md, with the CSA, disc and trim DAC extracted, the untrimmed threshold spread is 7.12 mV sigma at ss_cold and 6.94 mV at ff_hot, the largest untrimmed error of the 100 samples is 18.4 mV, and the worst residual after trim is 0.59 LSB (limit 1 LSB). The trim reaches at least 41 mV on each side of the target, about 5.7 sigma, so no sample comes near the end of the range.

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
