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

## Quick start

```
python3 -m pip install -r requirements.txt
make test
```

The first command installs the Python packages that the benches and tests import. The second netlists the xschem leaves, builds the control logic for ngspice's d_cosim, runs the pytest cases, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `make sim` runs the channel at the typical corner and plots it into `doc/channel_tt.png`.

The project needs these tools on the PATH: ngspice (with d_cosim and vlnggen), Verilator, Icarus Verilog, xschem with the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in `signoff/pending`.

## Results

The table is signoff's own summary (spec/table.md) of one `signoff run signoff/olepad.toml` on this machine at commit 14d901f, on 8 cores. Every figure comes from the schematics (xschem leaves and the SPICE channel top); nothing is drawn or extracted yet, and nothing comes from a model.

In that run the channel bench at ff_hot and the start-up bench at every corner did not finish within their 20-minute limit, because every bench ran at once. Their limit is now 45 minutes. The waveforms that had finished give, at ff_hot, a pedestal of 19, a 15,000 e- code of 30 LSB at both clock phases and a recovery error of 0 LSB, and no false trigger in the 52 of 96 start-up runs that had finished.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pedestal-subtracted code for 15,000 e-, typical | at least 26.4, at most 33.6 | 30 | LSB | tt | 30 | 30 | met on the schematic |
| Pedestal-subtracted code for 15,000 e- | at least 26.4, at most 33.6 |  | LSB |  |  |  | not measured |
| Self-triggered conversions for one 15,000 e- pulse | at least 1, at most 1 |  | hits |  |  |  | not measured |
| Clock cycles from trigger to the end of CSA reset | at least 11, at most 11 |  | cycles |  |  |  | not measured |
| Triggers during supply ramp with enable low, and after enable with no charge | at most 0 |  | hits |  |  |  | not measured |
| Threshold error after trim, 50 mismatch samples | at most 1 | 0.5171 | LSB | ss_cold vdd=1.62 vddd=1.62 sample 10 | 0.0093 | 0.5171 | met on the schematic |
| Untrimmed threshold spread, sigma | no limit | 7.7479 | mV | ss_cold vdd=1.62 vddd=1.62, sigma of 50 samples | 7.4967 | 7.7479 | measured on the schematic (stretch) |
| Trim DAC LSB, mean step | at most 4 | 3.0102 | mV | ff_hot | 2.7866 | 3.0102 | met on the schematic |
| ENC estimate from .noise in hold plus reset kT/C, 85 C | at most 800 | 446.96 | e- | ss_cold temp=85 | 374.04 | 446.96 | met on the schematic |
| ENC estimate, stretch | at most 500 | 446.96 | e- | ss_cold temp=85 | 374.04 | 446.96 | met on the schematic (stretch) |
| Trigger latency at 20 mV overdrive | at most 60 | 35.806 | ns | ff_hot | 31.34 | 35.806 | met on the schematic |
| CSA phase margin in reset | at least 50 | 63.541 | deg | ff_hot | 63.541 | 69.509 | met on the schematic |
| CSA phase margin in hold | at least 50 | 91.001 | deg | ff_hot | 91.001 | 98.281 | met on the schematic |
| Idle analog power | at most 70 | 64.77 | uW | tt | 64.77 | 64.77 | met on the schematic |
| Model code against transistor code, 15,000 e- | at most 2 |  | LSB |  |  |  | not measured |
| ADC INL from the model, DAC weights from mismatch samples | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| Self-checking logic bench failures | at most 0 |  | failures |  |  |  | not measured |
| Outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing, DRC and antenna violations after the flow | at most 0 |  | violations |  |  |  | not measured |
| On-chip variation derate used in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| Pedestal codes 2, 8 and 40 cycles after a reset release, largest minus smallest | at most 1 |  | LSB |  |  |  | not measured |
| Pedestal and 15,000 e- codes after a 118,000 e- hit against their quiet values, worse of the two | at most 1 |  | LSB |  |  |  | not measured |
| Conversions of a hit whose disc fires 50 ns before the edge that decides a periodic reset | at least 1, at most 1 | 1 | hits | tt | 1 | 1 | met on the schematic |
| Code of that conversion against one of the same charge whose disc fires three cycles earlier | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Valid strobes from 15,000 e- hits 5 ns and 50 ns into a soft reset step | at most 0 | 0 | strobes | tt | 0 | 0 | met on the schematic |
| Wrong comparator decisions for inputs 0.25 LSB from a DAC level | at most 0 | 2 | decisions | ff_hot | 0 | 2 | missed on the schematic |
| Comparator clock to latch decision, worst over every decision of the SAR bench | at most 20 | 1.917 | ns | ss_cold | 1.365 | 1.917 | met on the schematic |
| Comparator offset at the DAC top plate, from a rising and a falling ramp | at least -5, at most 5 | 0.2805 | mV | ff_hot | 0.01765 | 0.2805 | met on the schematic |
| Top plate within 0.25 LSB of its final value after a bit edge | at most 50 | 33.98 | ns | ss_cold | 3.603 | 33.98 | met on the schematic |
| v(in) with the reset boost on against the soft step | at most 0.1 | 0.046386 | mV | ss_cold | 0.020636 | 0.046386 | met on the schematic |
| Least vds - vdsat of the CSA and bias current sources | at least 0.1 | 0.11467 | V | ss_cold | 0.11467 | 0.11467 | met on the schematic |
| Input device current (top less folded branch) after the soft step, disc enabled before release | at most 10 | 3.0646 | nA | ss_cold temp=85 | 3.0646 | 3.0646 | met on the schematic |
| Weak reset path resistance in the soft step | at least 3, at most 10 | 3.2854 | MOhm | ss_cold | 3.2854 | 3.7046 | met on the schematic |
| CSA output in hold after a reset release | at least 0.3, at most 0.66 | 0.38172 | V | ff_hot | 0.38172 | 0.49369 | met on the schematic |
| Hold baseline after one reset, sigma over mismatch samples | at most 8 | 1.3385 | mV | ss_cold vdd=1.62 vddd=1.62, sigma of 30 samples | 1.1481 | 1.3385 | met on the schematic |
| Trim reach under the 20 mV target, from the code 0 threshold | at least 39 | 42.699 | mV | ss_cold | 42.699 | 52.033 | met on the schematic |
| Trim reach over the 20 mV target, from the code 31 threshold | at least 39 | 41.282 | mV | ff_hot | 41.282 | 43.685 | met on the schematic |
| Largest excursion of the disc's first-stage nodes during the latency charge | at most 100 | 16.53 | mV | ff_hot | 15.87 | 16.53 | met on the schematic |

Rows without a figure belong to parts that are not built yet. `signoff/pending` lists them with every other open item.


## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: bias, csa, disc, trim_dac, sar_dac, sar_comparator |
| `cells/` | Channel top in SPICE, with the kit's standard cells and the d_cosim instance |
| `rtl/` | Control logic and its d_cosim wrapper |
| `benches/` | ngspice decks of block benches |
| `olepad/` | Python package of the command benches and their measurements |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design failures and plots |
