# Results

This file is written by `make results` (olepad/results.py) from the tables of the last
`signoff run` of each configuration. The Netlist column names the netlists that each row's
bench simulated, from the run's own netlist folder: the extracted layout of the drawn
blocks and the schematic of the others. signoff's Status column says "on the schematic"
whenever any cell of a bench is a schematic.

Run: the clean-clone .ci/run of commit bbd3775 (empty HOME, 6 cores for its first 31 minutes and 8 after), which ended SIGNOFF PASS for every configuration.

## Channel (every locked row)

`signoff run signoff/olepad.toml` ended PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Pedestal-subtracted code for 15,000 e-, typical | at least 26.4, at most 33.6 | 30 | LSB | tt | 30 | 30 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal-subtracted code for 15,000 e- | at least 26.4, at most 33.6 | 28 | LSB | ss_cold | 28 | 30 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Self-triggered conversions for one 15,000 e- pulse | at least 1, at most 1 | 1 | hits | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Clock cycles from trigger to the end of CSA reset | at least 11, at most 11 | 11 | cycles | tt | 11 | 11 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Triggers during supply ramp with enable low, and after enable with no charge | at most 0 | 0 | hits | tt | 0 | 0 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Threshold error after trim, 50 mismatch samples | at most 1 | 0.593 | LSB | ss_cold vdd=1.62 vddd=1.62 sample 33 | 0.0023 | 0.593 | met on the schematic | extracted csa, disc, trim_dac; schematic bias |
| Untrimmed threshold spread, sigma | no limit | 7.1205 | mV | ss_cold vdd=1.62 vddd=1.62, sigma of 50 samples | 6.9369 | 7.1205 | measured on the schematic (stretch) | extracted csa, disc, trim_dac; schematic bias |
| Trim DAC LSB, mean step | at most 4 | 2.9924 | mV | ff_hot | 2.7643 | 2.9924 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| ENC estimate from .noise in hold plus reset kT/C, 85 C | at most 800 | 438.92 | e- | ss_cold temp=85 | 361.64 | 438.92 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| ENC estimate, stretch | at most 500 | 438.92 | e- | ss_cold temp=85 | 361.64 | 438.92 | met on the schematic (stretch) | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trigger latency at 20 mV overdrive | at most 60 | 54.67 | ns | ss_cold | 51.544 | 54.67 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA phase margin in reset | at least 50 | 57.24 | deg | ff_hot | 57.24 | 62.654 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA phase margin in hold | at least 50 | 90.978 | deg | tt | 90.978 | 96.32 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Idle analog power | at most 70 | 64.8 | uW | tt | 64.8 | 64.8 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Model code against transistor code, 15,000 e- | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic | model against extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| ADC INL from the model, DAC weights from mismatch samples | at most 0.5 | 0.125 | LSB | tt sample 17 | 0.0622 | 0.125 | met on the schematic (stretch) | model, with DAC weights from schematic sar_dac, sar_comparator |
| Self-checking logic bench failures | at most 0 | 0 | failures | tt | 0 | 0 | met | control logic and model |
| Outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met | control logic |
| Worst setup slack, slow corner, 5% derate | at least 0 | 58.49 | ns | tt | 58.49 | 58.49 | met | routed control logic |
| Worst hold slack, slow corner, 5% derate | at least 0 | 0.7193 | ns | tt | 0.7193 | 0.7193 | met | routed control logic |
| Worst setup slack, fast corner, 5% derate | at least 0 | 59.487 | ns | tt | 59.487 | 59.487 | met | routed control logic |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.0997 | ns | tt | 0.0997 | 0.0997 | met | routed control logic |
| Routing, DRC and antenna violations after the flow | at most 0 | 0 | violations | tt | 0 | 0 | met | routed control logic |
| On-chip variation derate used in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met | routed control logic |
| Pedestal codes 2, 8 and 40 cycles after a reset release, largest minus smallest | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal and 15,000 e- codes after a 118,000 e- hit against their quiet values, worse of the two | at most 1 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Conversions of a hit whose disc fires 50 ns before the edge that decides a periodic reset | at least 1, at most 1 | 1 | hits | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Code of that conversion against one of the same charge whose disc fires three cycles earlier | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Valid strobes from 15,000 e- hits 5 ns and 50 ns into a soft reset step | at most 0 | 0 | strobes | tt | 0 | 0 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Wrong comparator decisions for inputs 0.25 LSB from a DAC level | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic | schematic sar_dac, sar_comparator |
| Comparator clock to latch decision, worst over every decision of the SAR bench | at most 20 | 1.923 | ns | ss_cold | 1.17 | 1.923 | met on the schematic | schematic sar_dac, sar_comparator |
| Comparator offset at the DAC top plate, from a rising and a falling ramp | at least -5, at most 5 | 0.1536 | mV | tt | 0.04321 | 0.1536 | met on the schematic | schematic sar_dac, sar_comparator |
| Top plate within 0.25 LSB of its final value after a bit edge | at most 50 | 34.25 | ns | ss_cold | 3.646 | 34.25 | met on the schematic | schematic sar_dac, sar_comparator |
| v(in) with the reset boost on against the soft step | at most 0.1 | 0.048883 | mV | ss_cold | 0.024499 | 0.048883 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Least vds - vdsat of the CSA and bias current sources | at least 0.1 | 0.13564 | V | ss_cold | 0.13564 | 0.13564 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Least vds - vdsat of the CSA and bias current sources, fast devices at low supply | at least 0.1 | 0.11414 | V | ff_hot vdd=1.62 vddd=1.62 | 0.11414 | 0.11414 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Input device current (top less folded branch) after the soft step, disc enabled before release | at most 10 | 3.4724 | nA | ss_cold temp=85 | 3.4724 | 3.4724 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Weak reset path resistance in the soft step | at least 3, at most 10 | 3.2855 | MOhm | ss_cold | 3.2855 | 3.7044 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA output in hold after a reset release | at least 0.3, at most 0.66 | 0.37905 | V | ff_hot | 0.37905 | 0.49276 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Hold baseline after one reset, sigma over mismatch samples | at most 8 | 5.8689 | mV | ss_cold vdd=1.62 vddd=1.62, sigma of 30 samples | 2.034 | 5.8689 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trim reach under the 20 mV target, from the code 0 threshold | at least 39 | 42.117 | mV | ss_cold | 42.117 | 51.666 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trim reach over the 20 mV target, from the code 31 threshold | at least 39 | 41.097 | mV | ff_hot | 41.097 | 43.575 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Largest excursion of the disc's first-stage nodes during the latency charge | at most 100 | 16.46 | mV | ff_hot | 15 | 16.46 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Codes that the model never gives on a ramp of 16 steps a code, DAC weights from sar_dac | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic | model, with DAC weights from schematic sar_dac, sar_comparator |
| Missing codes as above, DAC weights from each mismatch sample of sar_dac | at most 0 | 0 | codes | tt sample 1 | 0 | 0 | met on the schematic | model, with DAC weights from schematic sar_dac, sar_comparator |

## CSA block

`signoff run signoff/csa.toml` ended PASS.
The drawn area (csa.area_um2) is 58167.6 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| CSA phase margin in hold with the 1 pF pad, loop gain from the closed-loop response at in | at least 50 | 86.629 | deg | ss_cold | 86.629 | 88.826 | met | extracted csa |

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
