# Results

This file is written by `make results` (olepad/results.py) from the tables of the last
`signoff run` of each configuration. The Netlist column names the netlists that each row's
bench simulated, from the run's own netlist folder: the extracted layout of the drawn
blocks and the schematic of the others. signoff's Status column says "on the schematic"
whenever any cell of a bench is a schematic.

Run: the clean-clone .ci/run of commit aeb2020, 8 cores, empty HOME.

## Channel (every locked row)

`signoff run signoff/olepad.toml` ended OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Pedestal-subtracted code for 15,000 e-, typical | at least 26.4, at most 33.6 | 30 | LSB | tt | 30 | 30 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal-subtracted code for 15,000 e- | at least 26.4, at most 33.6 | 27 | LSB | ss_cold | 27 | 30 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Self-triggered conversions for one 15,000 e- pulse | at least 1, at most 1 | 1 | hits | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Clock cycles from trigger to the end of CSA reset | at least 11, at most 11 | 11 | cycles | tt | 11 | 11 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Triggers during supply ramp with enable low, and after enable with no charge | at most 0 | 32 | hits | ff_hot | 0 | 32 | missed on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Threshold error after trim, 50 mismatch samples | at most 1 | 0.5404 | LSB | ss_cold vdd=1.62 vddd=1.62 sample 4 | 0.0071 | 0.5404 | met on the schematic | extracted csa, disc, trim_dac; schematic bias |
| Untrimmed threshold spread, sigma | no limit | 8.5452 | mV | ss_cold vdd=1.62 vddd=1.62, sigma of 50 samples | 8.4067 | 8.5452 | measured on the schematic (stretch) | extracted csa, disc, trim_dac; schematic bias |
| Trim DAC LSB, mean step | at most 4 | 2.9919 | mV | ff_hot | 2.7634 | 2.9919 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| ENC estimate from .noise in hold plus reset kT/C, 85 C | at most 800 | 438.74 | e- | ss_cold temp=85 | 360.33 | 438.74 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| ENC estimate, stretch | at most 500 | 438.74 | e- | ss_cold temp=85 | 360.33 | 438.74 | met on the schematic (stretch) | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trigger latency at 20 mV overdrive | at most 60 | 54.73 | ns | ss_cold | 51.557 | 54.73 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA phase margin in reset | at least 50 | 57.544 | deg | ff_hot | 57.544 | 62.803 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA phase margin in hold | at least 50 | 91.103 | deg | tt | 91.103 | 96.472 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Idle analog power | at most 70 | 64.82 | uW | tt | 64.82 | 64.82 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Model code against transistor code, 15,000 e- | at most 2 |  | LSB |  |  |  | not measured | not built |
| ADC INL from the model, DAC weights from mismatch samples | at most 0.5 |  | LSB |  |  |  | not measured (stretch) | not built |
| Self-checking logic bench failures | at most 0 |  | failures |  |  |  | not measured | not built |
| Outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured | not built |
| Worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured | not built |
| Routing, DRC and antenna violations after the flow | at most 0 |  | violations |  |  |  | not measured | not built |
| On-chip variation derate used in the flow's timing | at least 5 |  | % |  |  |  | not measured | not built |
| Pedestal codes 2, 8 and 40 cycles after a reset release, largest minus smallest | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal and 15,000 e- codes after a 118,000 e- hit against their quiet values, worse of the two | at most 1 | 2 | LSB | ss_cold | 1 | 2 | missed on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Conversions of a hit whose disc fires 50 ns before the edge that decides a periodic reset | at least 1, at most 1 | 1 | hits | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Code of that conversion against one of the same charge whose disc fires three cycles earlier | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Valid strobes from 15,000 e- hits 5 ns and 50 ns into a soft reset step | at most 0 | 0 | strobes | tt | 0 | 0 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Wrong comparator decisions for inputs 0.25 LSB from a DAC level | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic | schematic sar_dac, sar_comparator |
| Comparator clock to latch decision, worst over every decision of the SAR bench | at most 20 | 1.923 | ns | ss_cold | 1.17 | 1.923 | met on the schematic | schematic sar_dac, sar_comparator |
| Comparator offset at the DAC top plate, from a rising and a falling ramp | at least -5, at most 5 | 0.1536 | mV | tt | 0.04321 | 0.1536 | met on the schematic | schematic sar_dac, sar_comparator |
| Top plate within 0.25 LSB of its final value after a bit edge | at most 50 | 34.25 | ns | ss_cold | 3.646 | 34.25 | met on the schematic | schematic sar_dac, sar_comparator |
| v(in) with the reset boost on against the soft step | at most 0.1 | 0.048334 | mV | ss_cold | 0.02375 | 0.048334 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Least vds - vdsat of the CSA and bias current sources | at least 0.1 | 0.11474 | V | ss_cold | 0.11474 | 0.11474 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Least vds - vdsat of the CSA and bias current sources, fast devices at low supply | at least 0.1 | 0.093072 | V | ff_hot vdd=1.62 vddd=1.62 | 0.093072 | 0.093072 | missed on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Input device current (top less folded branch) after the soft step, disc enabled before release | at most 10 | 3.3307 | nA | ss_cold temp=85 | 3.3307 | 3.3307 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Weak reset path resistance in the soft step | at least 3, at most 10 | 3.286 | MOhm | ss_cold | 3.286 | 3.7053 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA output in hold after a reset release | at least 0.3, at most 0.66 | 0.37911 | V | ff_hot | 0.37911 | 0.4928 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Hold baseline after one reset, sigma over mismatch samples | at most 8 | 3.0921 | mV | ss_cold vdd=1.62 vddd=1.62, sigma of 30 samples | 1.3628 | 3.0921 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trim reach under the 20 mV target, from the code 0 threshold | at least 39 | 42.112 | mV | ss_cold | 42.112 | 51.662 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trim reach over the 20 mV target, from the code 31 threshold | at least 39 | 41.087 | mV | ff_hot | 41.087 | 43.553 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Largest excursion of the disc's first-stage nodes during the latency charge | at most 100 | 16.44 | mV | ff_hot | 14.99 | 16.44 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |

## CSA block

`signoff run signoff/csa.toml` ended PASS.
The drawn area (csa.area_um2) is 53383.8 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| CSA phase margin in hold with the 1 pF pad, loop gain from the closed-loop response at in | at least 50 | 86.723 | deg | ss_cold | 86.723 | 88.945 | met | extracted csa |

## Discriminator block

`signoff run signoff/disc.toml` ended PASS.
The drawn area (disc.area_um2) is 5100.7 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Disc alone, inp stepped from 20 mV under to 20 mV over vthr, to the buffered hit at vddd/2 | at most 60 | 30.974 | ns | ss_cold | 25.97 | 30.974 | met | extracted disc |

## Trim DAC block

`signoff run signoff/trim_dac.toml` ended PASS.
The drawn area (trim_dac.area_um2) is 11311.9 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Largest DNL of I(tp) - I(tn) over codes 0 to 31, in mean steps | at most 0.5 | 0.0071353 | LSB | ss_cold | 0.0019587 | 0.0071353 | met | extracted trim_dac |
| The same DNL in each of 20 fixed-seed mismatch samples | at most 0.5 | 0.84114 | LSB | tt sample 19 | 0.075786 | 0.84114 | missed (stretch) | extracted trim_dac |
