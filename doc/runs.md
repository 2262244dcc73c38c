# Recorded runs

Every figure below comes from the transistor-level converter on the schematic netlists, with the
estimated wire loads of the cells. None comes from an extracted layout or from the model, neither
of which exists yet.

## Converter at three corners

One `signoff run signoff/adc.toml` on commit 0700c94, from a clean clone by `.ci/run`, gave the
`convert` figures below. Each corner ran the trim (tables cleared and aux code 64 on every code, in
parallel), a check pass, and the final pass with the solved tables, which the figures describe.

| figure | typ | slow | fast |
|---|---|---|---|
| `vres_spread_mv` | 0.4393 | 0.3439 | 0.3275 |
| `vres_spread_untrimmed_mv` | 22.685 | 22.588 | 22.827 |
| spread predicted by the trim, mV | 0.215 | 0.196 | 0.167 |
| `code_error_lsb` | 1.008 | 0.678 | 0.985 |
| `levels_converted` | 16 | 16 | 16 |
| `span_vpp` | 1.8564 | 1.8571 | 1.8635 |
| `p_analog_uw` | 27.92 | 24.01 | 33.74 |
| aux overhead fitted by the trim, steps a set bit | 1.65 | 1.42 | 1.89 |
| aux entries, codes 0 to 7 (8 to 15 mirror them) | 90 69 49 34 20 9 4 1 | 92 72 47 31 19 10 3 1 | 90 70 49 34 20 10 3 1 |

The levels of the typical corner, as `make typ` prints them. The outer levels sit 20 LSB inside
their bin centres and every level is 0.3 LSB off the integer grid. The fractional code is the code
with the final residue added; at the end codes it differs from the code by up to 5 LSB, because
the reservoir keeps sagging during the fine search and moves the top plates after the last
decisions, in proportion to the coarse imbalance.

| level | input, mV | code | fractional code | coarse code | vres after apply, mV | vres at the end, mV |
|---|---|---|---|---|---|---|
| 0 | -842.18 | 47 | 51.714 | 0 | 857.620 | 850.173 |
| 1 | -794.55 | 74 | 77.362 | 1 | 857.489 | 851.534 |
| 2 | -615.01 | 172 | 175.595 | 2 | 857.231 | 850.059 |
| 3 | -552.72 | 206 | 209.078 | 3 | 857.234 | 850.963 |
| 4 | -387.84 | 297 | 299.371 | 4 | 857.181 | 850.287 |
| 5 | -310.90 | 340 | 341.409 | 5 | 857.401 | 850.871 |
| 6 | -160.67 | 423 | 423.438 | 6 | 857.302 | 850.571 |
| 7 | -69.07 | 473 | 473.662 | 7 | 857.231 | 850.598 |
| 8 | 70.17 | 550 | 549.829 | 8 | 857.233 | 850.601 |
| 9 | 161.77 | 601 | 600.026 | 9 | 857.304 | 850.580 |
| 10 | 311.99 | 683 | 682.104 | 10 | 857.400 | 850.876 |
| 11 | 388.94 | 727 | 724.138 | 11 | 857.181 | 850.298 |
| 12 | 553.82 | 817 | 814.381 | 12 | 857.234 | 850.967 |
| 13 | 616.11 | 851 | 847.969 | 13 | 857.230 | 850.071 |
| 14 | 795.65 | 950 | 944.992 | 14 | 857.489 | 851.618 |
| 15 | 843.28 | 977 | 972.077 | 15 | 857.620 | 850.172 |

## Start-up and DAC matching

In the same run `startup` gave 1, 2 and 1 conversions to ready at typ, slow and fast, and
`dac_dnl` gave a major-transition DNL between 0.111 and 0.286 LSB over its 20 mismatch seeds
(worst on seed 7).

## Run times

The same run took 2,779 s for the specification check on 8 cores, with the three corners of
`convert`, `startup` and the 20 seeds of `dac_dnl` in parallel (up to 11 ngspice processes at once,
each on one thread). The whole `.ci/run`, including the planted fault at three corners (482 s),
took 54 minutes 49 seconds and ended SIGNOFF OPEN. The same `.ci/run` on a clean clone of commit
ff7679b (a clean-up of the budget and the trim's return values) gave the same figures to the last
printed digit, ended SIGNOFF OPEN, and took 47 minutes 44 seconds.

| bench | typ | slow | fast |
|---|---|---|---|
| `convert`, pass with the tables cleared | 18 min 41 s | 19 min 32 s | 18 min 32 s |
| `convert`, pass with aux code 64 | 18 min 49 s | 19 min 27 s | 18 min 54 s |
| `convert`, check pass | 12 min 28 s | 12 min 48 s | 12 min 30 s |
| `convert`, final pass | 13 min 39 s | 13 min 59 s | 13 min 37 s |
| `startup` | 855 s | 862 s | 850 s |
| `dac_dnl`, one seed | 75 to 117 s | | |

These are wall times of single-threaded runs on a loaded machine: the first two passes shared the
cores with `startup` and `dac_dnl`, and the later passes ran three at a time. A converter pass alone
(18 conversions, 1.85 µs, reltol 1e-3) took about 15 minutes on an idle core. About 500 PSP
transistors are evaluated at every time point, which dominates the run time.

## Accuracy of the spread

`tools/reltol_check.tcl` (the second half of `make reltol`) ran the final typical pass of the run
above again at half its reltol, with the same tables:

| reltol | spread after apply |
|---|---|
| 1e-3 (the bench's) | 0.4393 mV |
| 5e-4 | 0.4479 mV |

Halving the reltol moved the spread by 0.0086 mV, against the 0.05 mV that the trim and spread
runs allow. The half-reltol pass took 14 minutes 25 seconds alone.

## Budget

`make budget` on commit 0700c94. The comparator noise is the block's .noise estimate, and the
top-plate device load (40 fF) is an estimate. The budget's charge equations leave out the
bottom-plate parasitics and the driver charge, so its reservoir droop after apply (33 mV) is
smaller than the converter's (42 mV at typ) and its span larger (1.92 against 1.86 Vpp).

| item | typ | slow | fast |
|---|---|---|---|
| top-plate capacitance C_T, fF | 1257.839 | 1369.496 | 1146.182 |
| sampled capacitance C_s, fF | 1013.025 | 1102.270 | 923.780 |
| reservoir, pF | 16.108 | 17.716 | 14.501 |
| unit capacitor, fF | 2.186 | 2.386 | 1.986 |
| span, Vpp differential | 1.916 | 1.923 | 1.908 |
| LSB at the input, mV | 1.871 | 1.878 | 1.863 |
| LSB at the top plate, mV | 1.507 | 1.511 | 1.502 |
| quantization, LSB rms | 0.289 | 0.289 | 0.289 |
| kT/C at the input, LSB rms | 0.054 | 0.045 | 0.062 |
| comparator noise through C_T/C_s, LSB rms | 0.199 | 0.199 | 0.200 |
| capacitor mismatch, LSB rms | 0.095 | 0.095 | 0.095 |
| major-transition DNL sigma, LSB | 0.069 | 0.069 | 0.069 |
| reservoir residual after trim, LSB rms | 0.040 | 0.040 | 0.040 |
| fine-gain correction and rounding, LSB rms | 0.250 | 0.250 | 0.250 |
| total, LSB rms | 0.446 | 0.445 | 0.447 |
| SNDR, root sum of squares, dB | 57.645 | 57.638 | 57.655 |
| SNDR, charge equations of the fine search, dB | 58.296 | 58.200 | 58.285 |
| untrimmed reservoir spread, mV | 23.202 | 23.099 | 23.327 |
| aux step, mV | 0.239 | 0.237 | 0.241 |
| aux steps needed | 97.080 | 97.340 | 96.770 |
| aux range margin, % | 30.820 | 30.471 | 31.239 |
| reservoir droop after apply, mV | 32.821 | 32.526 | 33.181 |
| fine-search gain at the end codes, % | 2.717 | 2.703 | 2.733 |
| worst coarse-to-main threshold error, LSB | -5.710 | -6.709 | -4.508 |
| outer coarse threshold error, LSB | -5.710 | -6.709 | -4.508 |

## Blocks at the typical corner

`make blocks CORNER=typ` on commit 0700c94 ran the four block benches (9 minutes in all). The
coarse quantizer's thresholds are compared with 64 LSB steps of the design LSB (1.832 mV), with
`vres` at 0.895 V.

| block | figure | typ |
|---|---|---|
| `bootstrap_switch` | largest on-resistance over the input range | 45.8 Ω |
| `bootstrap_switch` | HD3 at 4.9 MHz, full scale, ideal sampler | −103.4 dBc |
| `bootstrap_switch` | turn-off after the track edge | 344 ps |
| `bootstrap_switch` | largest gate-source or gate-drain voltage | 1.38 V |
| `coarse_quantizer` | worst threshold error | −0.59 LSB |
| `coarse_quantizer` | worst decision time | 0.49 ns |
| `reservoir` | recharge time constant with the 100 Ω source | 3.99 ns |
| `reservoir` | residual after 30 ns of recharge | 0.021 mV |
| `reservoir` | charge injection at the opening edge | 1.03 mV |
| `strongarm` | decision time for 0.15 mV at 0.9 V common mode | 0.58 ns |
| `strongarm` | input noise, .noise estimate | 224 µV rms |
| `strongarm` | differential kickback peak on 1.25 pF | 279 µV |

