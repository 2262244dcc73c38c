# Bedquell

Bedquell is a 10-bit, 10 MS/s fully differential SAR ADC macro on IHP SG13G2 (sg13_lv devices,
1.2 V). Its DAC reference is a 16 pF cap_cmim reservoir that is charged from the 0.9 V reference
pin while the input is tracked and isolated during the conversion. An auxiliary capacitor DAC, set
per coarse code from a table that the host writes, makes the charge that the coarse step takes from
the reservoir the same for every code, so the reference needs neither a fast buffer nor a large
decoupling capacitor. Full scale is 1.8 Vpp differential at 0.6 V common mode.

This sheet was written by `make datasheet` from the last `signoff run` of `signoff/adc.toml` and
`signoff/cdac_side.toml` in `build/signoff`, on commit 3cfb5d9. Each figure names its source: the
transistor-level converter with the drawn DAC side extracted and the other cells on their schematic
netlists with estimated wire loads (extracted side, other cells schematic), the cells' schematic
netlists alone (schematic), the extracted layout of the drawn DAC side alone (layout), or the
real-number model (model).

## Pins

| pin | direction | width | function |
|---|---|---|---|
| `vinp`, `vinn` | in | 1 | differential input, 1.8 Vpp full scale about 0.6 V |
| `vref` | in | 1 | 0.9 V reference, sampled onto the reservoir while tracking |
| `vdda`, `vss` | supply | 1 | 1.2 V analog and logic supply, ground |
| `clk` | in | 1 | 200 MHz clock, 20 cycles a conversion |
| `rst_n` | in | 1 | asynchronous reset, clears both tables |
| `cfg_we`, `cfg_addr`, `cfg_data` | in | 1, 5, 8 | host table writes |
| `dout` | out | 10 | offset-binary code |
| `valid` | out | 1 | high for one cycle with each new code |

## Table port

A write takes effect from the next conversion, never inside one. Reset clears both tables, so an
untrimmed converter still converts.

| address | contents | data bits |
|---|---|---|
| 0 to 15 | aux entry of coarse code 0 to 15 | 7, unsigned |
| 16 to 31 | fine-gain entry of coarse code 0 to 15 | 6, signed |

## Conversion frame

| cycles | phase |
|---|---|
| 18 to 3 | track the input, recharge the reservoir, aux DAC shorted to ground |
| edge of 4 | sample: recharge and bootstrap switches open, then the range capacitors go to ground |
| 4 to 7 | coarse search on the coarse quantizer's own DAC |
| 8 to 9 | apply: segments take the coarse code and the aux DAC its table entry |
| 10 to 17 | fine search: 32r, 16, 8, 4r, 4, 2, 1 and the final decision |
| 18 | output with redundancy and fine-gain correction, `valid` |

## Performance

Rows of the specification and of the project's own configuration. A row marked open is in
`signoff/pending` with its reason.

| row | limit | typ | slow | fast | source | status |
|---|---|---|---|---|---|---|
| Reservoir voltage after the coarse code is applied, spread over the 16 coarse codes after table trim, whole converter, extracted core | at most 0.5 mV | 0.3018 | 0.1829 | 0.1746 | extracted side, other cells schematic | met |
| The same spread with the table cleared, from the trim's pass on the same netlist, printed beside the trimmed spread | printed | 25.0861 | 24.7691 | 25.4396 | extracted side, other cells schematic | stretch, printed |
| Code error on the 16 DC levels after gain and offset removal, whole converter on transistors | at most 1.5 LSB | 0.823 | 0.504 | 0.798 | extracted side, other cells schematic | met |
| DC levels of 16 converted in order and within 4 LSB of the fitted line, whole converter on transistors, typical | at least 16 | 16.0 |  |  | extracted side, other cells schematic | met |
| DC levels of 16 converted in order and within 4 LSB of the fitted line, whole converter on transistors | at least 16 | 16.0 | 16.0 | 16.0 | extracted side, other cells schematic | met |
| Analog and reference supply power over the 16 conversions, transistors | at most 300 uW | 39.38 |  |  | extracted side, other cells schematic | met |
| Conversions from a cold start until the reservoir ends within 0.5 mV of its steady voltage, transistors | at most 4 | 2.0 | 2.0 | 1.0 | extracted side, other cells schematic | met |
| Largest major-transition DNL, every one of 20 mismatch seeds, DAC bench on the schematic | at most 0.7 LSB | 0.3887 |  |  | extracted side, other cells schematic | met |
| SNDR with a 1.8 Vpp sine near Nyquist, model; its comparator noise is a .noise estimate | at least 56 dB | 57.85 | 57.78 | 57.23 | model on parameters from the extracted side, other cells schematic | met |
| SFDR with a 1.8 Vpp sine near Nyquist, model | at least 68 dB | 71.46 | 70.8 | 70.41 | model on parameters from the extracted side, other cells schematic | met |
| SFDR with stabilization less SFDR with the aux DAC held off, model | at least 12 dB | 29.28 | 28.66 | 28.05 | model on parameters from the extracted side, other cells schematic | stretch, printed |
| RMS difference between the model's and the transistors' DC code errors (output codes after each one's own gain and offset removal) on the 16 DC levels, model noise off | at most 0.5 LSB | 0.462 | 0.334 | 0.449 | extracted side, other cells schematic | met |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0.0 |  |  | RTL around the model | met |
| Unknown output bits after reset in Icarus | at most 0 | 0.0 |  |  | RTL around the model | met |
| Worst setup slack of the routed logic at its slow and fast corners, 5 % derate | at least 0 ns | 0.0389 |  |  | routed logic | met |
| Worst hold slack of the routed logic at its slow and fast corners, 5 % derate | at least 0 ns | 0.0973 |  |  | routed logic | met |
| Routing violations of the logic after detailed routing | at most 0 | 0.0 |  |  | routed logic | met |
| Logic power of the routed controller at 200 MHz, reported apart from the analog power | printed | 11362.18 | 11362.18 | 11362.18 | routed logic | stretch, printed |
| Largest top-plate difference just before the final comparison over the 16 levels, in units of the last fine step, whole converter on transistors | at most 1.25 LSB | 1.32 | 1.299 | 0.636 | extracted side, other cells schematic | open |
| Differential input span of the 10-bit code from the line through the 16 levels, whole converter on transistors, so that offset fits inside the 1.8 Vpp full scale | at least 1.85 Vpp | 1.9109 | 1.9247 | 1.8892 | extracted side, other cells schematic | met |
| Levels of 16 whose first coarse decision turns over the coarse comparator's held output, each following a conversion whose last coarse decision went the other way, with the comparators' decisions reaching the logic after the routed controller's capture path, whole converter on transistors | at least 16 | 16.0 | 16.0 | 16.0 | extracted side, other cells schematic | met |
| Recharge time constant of the reservoir through its switch and the reference pin's 100 ohm, so that 5 tau fit the 30 ns track window, schematic | at most 6 ns | 3.99469 | 4.78659 | 3.23268 | schematic | met |
| Supply less the largest voltage across any terminal pair of any device in the bootstrap switch (gate, drain and source pairs, and the bulk pairs of devices in a well) over track and hold frames with full-scale steps, schematic | at least 0 mV | -28.5 | -42.1 | -20.1 | schematic | open |
| The same margin at 1.08 V and 85 C at every corner, where the lower cascode of the gate discharge once went 65 mV over the supply, schematic | at least 0 mV | -28.4 | -33.5 | -22.0 | schematic | open |
| Reservoir drop when aux bit 0 rises on both sides, reservoir isolated, top plates held by their switches and the comparator | at most 0.8 mV | 0.5538 | 0.5234 | 0.5925 | extracted side, other cells schematic | met |
| Reservoir drop when fine bit 0 rises on one side, as above | at most 0.5 mV | 0.3519 | 0.3297 | 0.3798 | extracted side, other cells schematic | met |
| Major-transition DNL that the weights of one drawn side give, from its extracted netlist without mismatch, at every corner | at most 0.7 LSB | 0.188 | 0.1724 | 0.2038 | layout | met |

The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, −40 C, passives wcs) and fast
(ff, 1.32 V, 85 C, passives bcs).

## Static linearity

The model's static linearity at typ comes from a code-density test, a rising ramp beyond both
ends of full scale at 128 levels a 1.8 Vpp LSB, converted with the trimmed tables and the
model's noise on (seed 11). DNL is each inner code's width against the mean width of codes 1 to
1022, and INL is each code's lower transition about the line through the first and last
transitions. A missing code has a DNL of −1 LSB.

| figure | typ | source | run |
|---|---|---|---|
| DNL, smallest to largest | -1.000 to +1.293 LSB | model | `model` at typ, last `signoff run` |
| INL about the endpoint line, smallest to largest | -1.183 to +1.139 LSB | model | `model` at typ, last `signoff run` |
| missing codes | 10 | model | `model` at typ, last `signoff run` |

## Budget

From the unit counts of the netlists (`make budget`):

```
item                                                    typ       slow       fast
top-plate capacitance C_T, fF                      1287.839   1402.496   1173.182
sampled capacitance C_s, fF                         973.078   1058.920    887.236
reservoir, pF                                        16.108     17.716     14.501
unit capacitor, fF                                    2.186      2.386      1.986
span, Vpp differential                                1.993      2.000      1.985
LSB at the input, mV                                  1.947      1.953      1.939
LSB at the top plate, mV                              1.471      1.475      1.466
quantization, LSB rms                                 0.289      0.289      0.289
kT/C at the input, LSB rms                            0.055      0.046      0.063
comparator noise through C_T/C_s, LSB rms             0.204      0.203      0.205
capacitor mismatch, LSB rms                           0.095      0.095      0.095
major-transition DNL sigma, LSB                       0.069      0.069      0.069
reservoir residual after trim, LSB rms                0.040      0.040      0.040
fine-gain correction and rounding, LSB rms            0.250      0.250      0.250
total, LSB rms                                        0.448      0.447      0.450
SNDR, root sum of squares, dB                        57.256     57.250     57.266
SNDR, charge equations of the fine search, dB        57.760     57.730     57.704
untrimmed reservoir spread, mV                       22.619     22.513     22.748
aux step, mV                                          0.238      0.237      0.240
aux steps needed                                     94.879     95.110     94.603
aux range margin, %                                  33.854     33.529     34.245
reservoir droop after apply, mV                      33.352     33.060     33.708
fine-search gain at the end codes, %                  2.653      2.639      2.670
worst coarse-to-main threshold error, LSB             2.470      1.536      3.593
outer coarse threshold error, LSB                     2.470      1.536      3.593
comparator noise is the block's .noise estimate of 0.3 mV rms at the top plate
top-plate device load is an estimate of 40.0 fF
```

## Plots

![The drawn side of the main DAC with its aux block](cdac_side.png)

![Reservoir after apply per coarse code, tables cleared and trimmed, typ](reservoir.png)

![Spectrum of the model with a near-Nyquist full-scale sine, typ](spectrum.png)

![Static linearity of the model, typ](linearity.png)
