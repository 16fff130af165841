# Results

This file is written by `make results` (olepad/results.py) from the tables of the last
`signoff run` of each configuration. The Netlist column names the netlists that each row's
bench simulated, from the run's own netlist folder: the extracted layout of the drawn
blocks and the schematic of the others. signoff's Status column says "on the schematic"
whenever any cell of a bench is a schematic.

Run: the clean-clone .ci/run of commit 4d1d82e (empty HOME, 8 cores), in 74 minutes. It ended SIGNOFF PASS for csa, disc and trim_dac and SIGNOFF OPEN for olepad, whose only misses are the rows of signoff/pending (overload_recovery_lsb, which printed no value at ss_cold, overload_next_strobes and brownout_recovery_lsb).

## Channel (every locked row)

`signoff run signoff/olepad.toml` ended OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Pedestal-subtracted code for 15,000 e-, typical | at least 26.4, at most 33.6 | 31 | LSB | tt | 31 | 31 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal-subtracted code for 15,000 e- | at least 26.4, at most 33.6 | 28 | LSB | ss_cold | 28 | 31 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Self-triggered conversions for one 15,000 e- pulse | at least 1, at most 1 | 1 | hits | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Clock cycles from trigger to the end of CSA reset | at least 11, at most 11 | 11 | cycles | tt | 11 | 11 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Triggers during supply ramp with enable low, and after enable with no charge | at most 0 | 0 | hits | tt | 0 | 0 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Threshold error after trim, 50 mismatch samples | at most 1 | 0.56 | LSB | ff_hot vdd=1.62 vddd=1.62 sample 38 | 0.0088 | 0.56 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Untrimmed threshold spread, sigma | no limit | 6.8073 | mV | ss_cold vdd=1.62 vddd=1.62, sigma of 50 samples | 6.618 | 6.8073 | measured on the schematic (stretch) | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Trim DAC LSB, mean step | at most 4 | 2.9893 | mV | ff_hot | 2.7602 | 2.9893 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| ENC estimate from .noise in hold plus reset kT/C, 85 C | at most 800 | 577.99 | e- | ss_cold temp=85 | 504.44 | 577.99 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| ENC estimate, stretch | at most 500 | 577.99 | e- | ss_cold temp=85 | 504.44 | 577.99 | missed on the schematic (stretch) | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trigger latency at 20 mV overdrive | at most 60 | 54.412 | ns | ff_hot | 51.642 | 54.412 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA phase margin in reset | at least 50 | 59.196 | deg | ff_hot | 59.196 | 61.076 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA phase margin in hold | at least 50 | 90.371 | deg | tt | 90.371 | 95.808 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Idle analog power | at most 70 | 66.29 | uW | tt | 66.29 | 66.29 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Model code against transistor code, 15,000 e- | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic | model against extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| ADC INL from the model, DAC weights from mismatch samples | at most 0.5 | 0.125 | LSB | tt sample 17 | 0.0622 | 0.125 | met on the schematic (stretch) | model, with DAC weights from schematic sar_dac, sar_comparator |
| Self-checking logic bench failures | at most 0 | 0 | failures | tt | 0 | 0 | met | control logic and model |
| Outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met | control logic |
| Worst setup slack, slow corner, 5% derate | at least 0 | 58.705 | ns | tt | 58.705 | 58.705 | met | routed control logic |
| Worst hold slack, slow corner, 5% derate | at least 0 | 0.7712 | ns | tt | 0.7712 | 0.7712 | met | routed control logic |
| Worst setup slack, fast corner, 5% derate | at least 0 | 59.523 | ns | tt | 59.523 | 59.523 | met | routed control logic |
| Worst hold slack, fast corner, 5% derate | at least 0 | 0.0915 | ns | tt | 0.0915 | 0.0915 | met | routed control logic |
| Routing, DRC and antenna violations after the flow | at most 0 | 0 | violations | tt | 0 | 0 | met | routed control logic |
| On-chip variation derate used in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met | routed control logic |
| Pedestal codes 2, 8 and 40 cycles after a reset release, largest minus smallest | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal and 15,000 e- codes after a 118,000 e- hit against their quiet values, worse of the two | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| 15,000 e- code 30 cycles after a 1,000,000 e- hit against the same hit as far from a quiet reset | at most 1 |  | LSB |  |  |  | not measured | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Valid strobes from the end of the overload's conversion to that of the 15,000 e- hit after it | at least 1, at most 1 | 0 | strobes | ss_cold | 0 | 1 | missed on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Conversions of a hit whose disc fires 50 ns before the edge that decides a periodic reset | at least 1, at most 1 | 1 | hits | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Code of that conversion against one of the same charge whose disc fires three cycles earlier | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Valid strobes from 15,000 e- hits 5 ns and 50 ns into a soft reset step | at most 0 | 0 | strobes | tt | 0 | 0 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| 15,000 e- code after 11,000 e- lands 5 ns into a soft reset step, against the quiet code | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal and 15,000 e- codes from 20 us after both supplies dip to 0 and return over 10 us, against quiet, each 50 cycles after a reset release | at most 1 | 2 | LSB | tt | 1 | 2 | missed on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Measured conversions of the brown-out run sampled too soon after a reset release or the supplies' return, missing or joined by another strobe | at most 0 | 0 | faults | tt | 0 | 0 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Pedestal-subtracted 15,000 e- code with vdda and vddd at 1.62 and 1.98 V either way round, worse change from the nominal supplies | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Analog power with enable lowered after start-up, mean over two periodic-reset periods | at most 70 | 50.53 | uW | tt | 50.53 | 50.53 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| vdda less v(iref) in idle, left for the on-chip mirror that feeds iref | at least 0.6 | 0.9443 | V | ss_cold | 0.9443 | 0.9443 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Wrong comparator decisions for inputs 0.25 LSB from a DAC level | at most 0 | 0 | decisions | tt | 0 | 0 | met on the schematic | schematic sar_dac, sar_comparator |
| Comparator clock to latch decision, worst over every decision of the SAR bench | at most 20 | 1.923 | ns | ss_cold | 1.17 | 1.923 | met on the schematic | schematic sar_dac, sar_comparator |
| Comparator offset at the DAC top plate, from a rising and a falling ramp | at least -5, at most 5 | 0.1536 | mV | tt | 0.04321 | 0.1536 | met on the schematic | schematic sar_dac, sar_comparator |
| Top plate within 0.25 LSB of its final value after a bit edge | at most 50 | 34.25 | ns | ss_cold | 3.646 | 34.25 | met on the schematic | schematic sar_dac, sar_comparator |
| v(in) with the reset boost on against the soft step | at most 0.1 | 0.048881 | mV | ss_cold | 0.024467 | 0.048881 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Least vds - vdsat of the CSA and bias current sources | at least 0.1 | 0.13564 | V | ss_cold | 0.13564 | 0.13564 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Least vds - vdsat of the CSA and bias current sources, fast devices at low supply | at least 0.1 | 0.11414 | V | ff_hot vdd=1.62 vddd=1.62 | 0.11414 | 0.11414 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Input device current (top less folded branch) after the soft step, disc enabled before release | at most 10 | 3.4938 | nA | ss_cold temp=85 | 3.4938 | 3.4938 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| CSA output in hold after a reset release | at least 0.3, at most 0.66 | 0.37714 | V | ff_hot | 0.37714 | 0.49227 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Weak reset path resistance in the soft step, every fixed-seed mismatch sample | at least 3, at most 10 | 3.5802 | MOhm | tt sample 3 | 3.5802 | 5.4222 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Hold baseline after a periodic reset from hold, sigma over the trim search's mismatch samples | at most 8 | 2.2054 | mV | ss_cold vdd=1.62 vddd=1.62, sigma of 50 samples | 1.6062 | 2.2054 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Current noise of one kit poly resistor with its noise twin, against 4kT/R of the kit value at the corner | at least 0.9, at most 1.1 | 1.0007 | 4kT/R | ff_hot temp=85 | 1.0006 | 1.0007 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trim reach under the 20 mV target, from the code 0 threshold | at least 39 | 42.082 | mV | ss_cold | 42.082 | 51.643 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Trim reach over the 20 mV target, from the code 31 threshold | at least 39 | 41.025 | mV | ff_hot | 41.025 | 43.485 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Untrimmed threshold error of each mismatch sample | no limit | -6.1204 | mV | ss_cold vdd=1.62 vddd=1.62 sample 1 | -16.418 | 20.938 | measured on the schematic (stretch) | extracted csa, disc, trim_dac; schematic bias, sar_dac, sar_comparator |
| Largest excursion of the disc's first-stage nodes during the latency charge | at most 100 | 16.53 | mV | ff_hot | 16.24 | 16.53 | met on the schematic | extracted csa, disc, trim_dac; schematic bias, sar_dac |
| Codes that the model never gives on a ramp of 16 steps a code, DAC weights from sar_dac | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic | model, with DAC weights from schematic sar_dac, sar_comparator |
| Missing codes as above, DAC weights from each mismatch sample of sar_dac | at most 0 | 0 | codes | tt sample 1 | 0 | 0 | met on the schematic | model, with DAC weights from schematic sar_dac, sar_comparator |

## CSA block

`signoff run signoff/csa.toml` ended PASS.
The drawn area (csa.area_um2) is 60471.6 um2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| CSA phase margin in hold with the 1 pF pad, loop gain from the closed-loop response at in | at least 50 | 86.02 | deg | ss_cold | 86.02 | 88.061 | met | extracted csa |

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

Trim margin, on the trim search's channel core: the least reach of the trim DAC step bench, 41.02 mV (rows trim_range_below and trim_range_above, every corner), is 6.03 sigma at ss_cold and 6.20 sigma at ff_hot of the untrimmed spread, and the largest untrimmed error of the 100 samples is +20.94 mV (row untrimmed_error).
