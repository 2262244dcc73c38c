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

## Bootstrap switch after the turn-on change

The block bench of the switch (run by hand as `make blocks` runs it) and
`signoff sim signoff/adc.toml switch_stress --corner typ` (and slow, fast) on commit cb39aaa gave
the figures below. The stress figure is the largest voltage across any terminal pair of any device
of the switch (gate, drain and source pairs, and the bulk pairs of devices in a well), over three
track and hold frames with full-scale steps. The bulk pairs of the NMOS devices in the substrate
are printed apart as `substrate_max_v` and not judged: they reach `vin` + `vdda` on the junctions of
XM12 and under the gates of XM7, XM8, XM12 and XM14, whose channels are inverted at the time.

| figure | typ | slow | fast |
|---|---|---|---|
| largest on-resistance over the input range | 45.8 Ω | 73.5 Ω | 38.1 Ω |
| HD3 at 4.9 MHz, full scale, ideal sampler | −103.3 dBc | −93.2 dBc | −111.3 dBc |
| turn-off, track edge to gate less input at 0.4 V | 217 ps | 309 ps | 175 ps |
| pedestal at the high input | −22.3 mV | −19.0 mV | −25.8 mV |
| lowest bottom plate | −10 mV | −7 mV | −15 mV |
| `stress_max_v` | 1.2285 V | 1.1221 V | 1.3401 V |
| `stress_margin_mv` | −28.5 | −42.1 | −20.1 |
| `substrate_max_v` | 2.088 V | 1.987 V | 2.182 V |

The largest pair at every corner is the drain-source voltage of XM2, the NMOS of the input
inverter, for about 30 ps after the 100 ps track edge, when the gate-drain capacitance of XM1 and
XM2 lifts `track_n` above `vdda`. The structural stresses seen before (1.38 V on XM8, XM10 and XM11
at typ, 1.51 V on XM5 and 1.74 V across the discharge cascode) are gone, but the `switch_stress`
rows are not met.

## Crossed corners of the blocks

`make crossed` runs the bench of each block once at six crossings of the specification's ranges
(1.08 to 1.32 V, −40 to 85 C), outside CI. Each crossing is named process, supply, temperature and
passives, and `tools/corner_header.tcl` writes its header. Passives follow the process (wcs with
ss, bcs with ff) except in the two passives crossings, which take the slow corner's supply and
temperature with bcs passives and the fast corner's with wcs passives. The first crossing is the
locked slow corner and stands as the reference. `cdac_side` runs the `dac_dnl` deck once on the
kit's corner models, which hold no mismatch, so its DNL is the systematic part alone.
`switch_stress` is the deck of the stress rows, judged against the supply of the crossing.
`make crossed-converter` names the whole converter at ss, 1.08 V and 85 C (about an hour of CPU)
and has not been run.

The figures of `coarse_quantizer`, `reservoir` and `strongarm` come from `make crossed` on commit
377ec85 (their cells are the same on cb39aaa, where the first two crossings were run again with the
same figures). Those of `bootstrap_switch`, `switch_stress` and `cdac_side` come from the same
target on commit cb39aaa. Two runs were made at a time.

| block | figure | ss, 1.08 V, −40 C | ss, 1.32 V, −40 C | ff, 1.08 V, 85 C | ss, 1.08 V, 85 C | ss, bcs, 1.08 V, −40 C | ff, wcs, 1.32 V, 85 C |
|---|---|---|---|---|---|---|---|
| `bootstrap_switch` | largest on-resistance, Ω | 73.5 | 36.4 | 58.4 | 72.4 | 83.2 | 36.6 |
| `bootstrap_switch` | HD3 at 4.9 MHz, dBc | −93.2 | −107.1 | −100.0 | −95.8 | −90.6 | −113.2 |
| `bootstrap_switch` | turn-off, ps | 309 | 218 | 212 | 320 | 288 | 186 |
| `bootstrap_switch` | pedestal at the high input, mV | −19.0 | −23.4 | −21.1 | −19.0 | −18.5 | −26.3 |
| `switch_stress` | largest terminal pair, V | 1.122 | 1.355 | 1.102 | 1.113 | 1.127 | 1.339 |
| `switch_stress` | margin to the supply, mV | −42.1 | −34.8 | −22.0 | −33.5 | −46.6 | −19.0 |
| `coarse_quantizer` | worst threshold error, LSB | −1.18 | −1.23 | −0.36 | −1.26 | 0.36 | 1.14 |
| `coarse_quantizer` | worst decision time, ns | 1.64 | 0.56 | 0.45 | 0.96 | 1.64 | 0.48 |
| `coarse_quantizer` | wrong decisions | 0 | 0 | 0 | 0 | 0 | 2 |
| `reservoir` | recharge time constant, ns | 4.79 | 5.20 | 3.06 | 4.94 | 3.91 | 3.95 |
| `reservoir` | residual after 30 ns, mV | 0.066 | 0.107 | 0.003 | 0.080 | 0.020 | 0.018 |
| `reservoir` | charge injection, mV | 0.80 | 0.90 | 1.21 | 0.82 | 0.98 | 1.08 |
| `strongarm` | decision time for 0.15 mV, ns | 1.30 | 0.57 | 0.58 | 1.00 | 1.29 | 0.40 |
| `strongarm` | input noise, µV rms | 195 | 178 | 435 | 299 | 196 | 267 |
| `strongarm` | wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| `cdac_side` | major-transition DNL, no mismatch, LSB | 0.145 | 0.591 | 0.004 | 0.110 | 0.030 | 0.005 |

Every run ended. These figures miss their targets:

- `switch_stress` at every crossing, by 19 to 47 mV, from the edge bump on `track_n` described
  above. Before the lower cascode was widened to 8 µm, XM15 reached 1.145 V at ff, 1.08 V, 85 C;
  that case is now the `switch_stress_hot_low_supply` row (1.08 V and 85 C at every corner).
- `strongarm` input noise at ff, 1.08 V, 85 C: 435 µV rms against the 300 µV target, and 299 µV at
  ss, 1.08 V, 85 C.
- `coarse_quantizer` at ff, wcs, 1.32 V, 85 C: two wrong decisions, at the outermost thresholds
  (k0 and k14) with 3.7 mV on the top plates, both on the last coarse decision. The threshold
  errors are within 1.2 LSB.
- `cdac_side` has 0.59 LSB of systematic major-transition DNL at ss, 1.32 V, −40 C (0.15 LSB at the
  slow corner), against the 0.7 LSB row that the mismatch must also fit in. The `dac_dnl` row runs
  at the typical corner only.
