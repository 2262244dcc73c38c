# Real-number model

`model/adc_model.sv` is the analog part of the converter in real-number SystemVerilog. It is
driven by the unchanged `rtl/sar_ctrl.sv` in Verilator and answers with the main and coarse
comparator outputs. Its state is the charge on the three floating nodes of a conversion, `top_p`,
`top_n` and `vres`, and every control edge of the logic is a charge-conservation step on them. The
model gives the records that are too long for the transistor-level converter (the sine for SNDR
and SFDR), and it is the reference of the logic bench.

## Equations

Each side has a top-plate capacitance C_T, the sum of 15 segments, the seven fine capacitors, the
dummy and the top plate's parasitic capacitance. C_up is the capacitance whose bottom plate is on
`vres`, C_range the range capacitors with their bottom plates at v_range, and C_aux the aux
capacitance of both sides on `vres` (their top plates are on `vss`). The range capacitors are the
units whose bottom plates have an input switch on the boosted gate in the side's netlist
(segments 11 to 14 and C16). The node charges are

    Q_top = C_T·V_top − C_up·V_res − C_range·v_range                (each side)
    Q_res = (C_R + C_aux)·V_res + C_up,p·(V_res − V_top,p) + C_up,n·(V_res − V_top,n)

and with H = Q_top + C_range·v_range the voltages follow from them:

    V_res = (Q_res + C_up,p·H_p/C_T + C_up,n·H_n/C_T) / (C_R + C_aux + Σ C_up·(1 − C_up/C_T))
    V_top = (H + C_up·V_res) / C_T

Each rise of fine bit b on either side also removes q_b from Q_res, the charge that the bit's
output stage takes from `vres` besides its capacitor (the gate coupling and channel of the PMOS,
the junctions and wire load of the bottom plate, and any shoot-through). On a drawn side part of
that load couples to segment plates, and a raised segment plate returns that part to `vres`, so
q_b runs linearly from its value with the side's segments low (q_b,low) to that with all of them
raised (q_b,raised) over the side's k raised segments:

    q_b = q_b,low + (q_b,raised − q_b,low)·k/15
    Q_res ← Q_res − ΔC_up,p·V_top,p − ΔC_up,n·V_top,n − Σ q_b   (bits that rise)

| event | what the model does |
|---|---|
| sample edge (`track` falls) | V_top = v_cm ± p(x)/2 plus kT/C noise of σ = √(kT/C_T) on each side, where p(x) = a0 + a1·x + a2·x² + a3·x³ is the switch's tracking of the differential input x. The range capacitors' bottom plates hold v_range = v_c + r(v_in − v_c), where v_c is the input's common mode and r(u) = r0 + r1·u + r2·u² + r3·u³ their measured tracking of the side's own input u. |
| `range_hiz` falls | v_range = 0 with Q_top kept, so the sampled charge C_T·V_top − C_range·v_range remains |
| `rechg` falls | V_res = V_ref + (V_res − V_ref)·exp(−t/τ) for the time t that `rechg` was high, with τ = 6 ns |
| a bottom plate rises (apply, fine steps) | Q_top is kept. Q_res gains −ΔC_up·V_top of each side, the charge that the bottom plates held against their top plates, and loses q_b for each fine bit b that rises. The voltages are solved again. |
| apply (first segments raised) | V_res falls further by the drivers' part of the measured drop, scaled by V_res/V_ref at the sample |
| `cclk` rises | The coarse comparator compares x with the threshold that the path in `csw` selects (binary search over the 15 thresholds). |
| `clk_cmp` rises | The main comparator compares V_top,p − V_top,n plus Gaussian noise of σ = `comparator_noise_v` with its threshold, and its output latch changes `comparator_delay_s` later. |

The drivers' part of the apply drop is what the capacitances do not give. At start-up the model
runs its own equations at zero differential input from V_ref for each coarse code and each single
aux bit. The differences between the measured drops (`drop_cleared_v_c`, `drop_aux_v_b`) and these
runs are taken at every apply. The model therefore reproduces the measured drop per code and per
aux bit. The fine search draws the charge of its capacitors and q_b per raised bit, which the
characterisation measures directly.

The in-circuit threshold of the main comparator is measured at coarse code 0 with the reservoirs
at vref less 58 mV, where the trimmed converter makes its last fine decisions, and its value at
code 15 mirrors it about the comparator's own offset. The model takes it linear in the coarse
imbalance, offset + (threshold − offset)·(15 − 2c)/15 at coarse code c.

The recharge time constant is not in the parameter file. The model uses 6 ns, the largest that the
specification's recharge row allows, which leaves 0.7 % of the conversion's drop to the next one.

Noise comes from one xorshift64* generator with a seed (`+seed=N`), so a run repeats exactly.
`+noise_off` removes the kT/C and comparator noise. `+ideal_switch` sets p(x) = x and v_range = v_in, and
`+ideal_reservoir` holds `vres` at `vref`.

## Parameters

The model reads `build/model/CORNER/params.txt`, one `name = value` a line in SI units with `#`
comments, which `model/characterise.tcl` writes from block simulations at the corner. A missing
key, an unreadable line or a missing file stops the run. The keys are:

| key | meaning |
|---|---|
| `vref`, `vdd`, `temperature` | corner values (temperature in C) |
| `unit_f`, `segment_f_0` .. `segment_f_14`, `fine_f_0` .. `fine_f_6`, `dummy_f` | main DAC unit, each 32-unit segment, C1, C2, C4, C4r, C8, C16, C32r, dummy, each with its extracted coupling to the top plate when the side is extracted |
| `top_parasitic_f` | top plate to ground besides the DAC units |
| `range_f` | units whose bottom plates sample the input (C_range) |
| `aux_f_0` .. `aux_f_6` | aux bits of one side with their wiring |
| `reservoir_f` | reservoir on `vres` |
| `drop_cleared_v_0` .. `drop_cleared_v_15`, `drop_aux_v_0` .. `drop_aux_v_6` | drop after apply per coarse code with the aux DAC off, and the extra drop of each aux bit |
| `driver_q_0` .. `driver_q_6`, `driver_q_raised_0` .. `driver_q_raised_6` | charge in C that one side's raise of fine bit b takes from `vres` besides the bit's capacitor, with the side's segments low and raised (q_b,low and q_b,raised) |
| `comparator_noise_v`, `comparator_offset_v`, `comparator_threshold_v`, `comparator_delay_s` | main comparator: .noise estimate at the top plate, offset alone, threshold in the converter at code 0 with `vres` at vref less 58 mV, decision time |
| `coarse_threshold_v_0` .. `coarse_threshold_v_14` | coarse thresholds referred to the differential input |
| `switch_a0` .. `switch_a3` | held differential top-plate voltage against the differential input |
| `range_a0` .. `range_a3` | held range bottom plate less the input's common mode against the side's input less it (r0 to r3) |

The file also holds `drop_fine_v_0` .. `drop_fine_v_6`, the reservoir's fall over 4.8 ns when fine
bit b rises on both sides 10 ns after apply of coarse code b, which the model does not read.

## Characterisation

`tclsh model/characterise.tcl CORNER OUTDIR [HEADER NETLIST]` runs seven ngspice decks, two at a
time, on the cells' netlists and the corner's header, and writes `OUTDIR/params.txt` with a comment
line for each measurement. A run that ends with an ngspice error, a missing or garbled line or a
failed search stops it.

Within one `signoff run` or `signoff sim`, the `convert` and `model` benches at the same corner
share one characterisation. Each calls it through `tools/once.tcl` under a name made of the corner
and a hash of the header and the netlist without their comment lines, so the first caller runs it into the run folder's
`shared/NAME/params` and the other waits for it and reads the same file.

| run | what it simulates | CPU at typ |
|---|---|---|
| `capacitance` | ac currents of every cap_cmim geometry, a 1 fF wire load, and one side's top plate in hold at 0.89 V | 1.7 s |
| `switch` | 15 held samples of a full-scale sine, 168 degrees apart on the sine after four warm-up frames, fitted by a cubic beside a delay on the input's slope, for the top plates and for the range bottom plates of each side (their units' weighted mean) | 73 s |
| `comparator` | .noise and decision times at 0.86 and 0.92 V, and the bisection of the offset and of the loaded threshold at codes 0 and 15 at 0.89 V | 72 s |
| `drops_low`, `drops_high` | the converter's blocks without the logic: cleared drops of codes 0 to 7, the aux bits on code 7 and the fine bits on codes 0 to 6, in 65 ns frames | 102 s |
| `coarse` | `benches/blocks/coarse_thresholds.sp` with the comparator in the loop, brackets closed below 2 LSB from a first pair 5 mV either side | 72 s |
| `drivers` | one side with its top plate on 0.89 V and `vres` on vref less 55 mV, both ideal sources, raising fine bits 0 to 6 in turn 5 ns apart with the segments low and again with them raised, and the charge that `vres` delivers over each 5 ns window and over a window without a raise before each sequence | 27 s |

Codes 8 to 15 take the cleared drops of codes 7 to 0, because the two sides are one cell with
mirrored codes and inputs. The loaded search runs at one common mode, because 0.86 and 0.92 V gave
the same thresholds and offset at all three corners. A coarse probe whose latch has not split by a
quarter of the supply at the read is counted by the sign of its latch nodes, with the read time as
its split time, because at slow such a probe once stopped the search. The CPU times are user plus
system of the characterisation in `signoff sim signoff/adc.toml model --corner typ` on commit
0063202 (extracted side) with other work on the machine, 348 s in all (403 s at slow and 409 s at
fast).

With the top plate and `vres` on ideal sources, the capacitor of fine bit b takes exactly
`fine_f_b`·V_res, so q_b is the window's charge less that and less the leakage of the window
without a raise (54 aC at fast with the segments raised). That window must deliver less than a
twentieth of the smallest raise, or the run fails. On the schematic side at typ the
whole charge arrived within 1 ns of the control edge, so the model takes it as a step at the raise.
The 55 mV is the reservoir's level in the trimmed fine search.

On an extracted side each bottom plate's extracted coupling to the top plate moves with the plate,
so it is added to that segment's or fine bit's weight and taken out of `top_parasitic_f`. The
schematic netlist has no such capacitors. The range bottom plates are read in the `switch` run
2 ns after the sample edge, when the top plates are read, and their units' weighted mean is fitted
like p(x). They hold 1 to 2 % less than the input swing, because the input switches
inject charge into them as they open.

## Tables

The model trims its own tables. The aux entry of each coarse code is the one that brings the
code's drop nearest a common drop. The common drop steps down from the deepest cleared drop in
twentieths of aux bit 0, and the shallowest whose spread lies within 0.05 mV of the least is
taken, the rule of the converter's own trim (`trim::spread_slack`). The drops are first those of the parameter file, then those of the model itself at the
16 bin centres with the entries found so far, twice. The fine-gain entries come from a noiseless
ramp of 321 levels a coarse code, 0.17 LSB apart. Each code's slope of output code against input is fitted and
set against the slope through the bin centres, where the entry has no effect.

## Model bench

`tclsh benches/model.tcl [PARAMS]` builds the model, trims the tables and converts a coherent
1.8 Vpp differential sine at 2007/4096 of fs (4,096 conversions after four warm-up conversions,
seed 11). It reads PARAMS, else the file that `MODEL_PARAMS` names, else
`build/model/$SIGNOFF_CORNER/params.txt`, and fails when there is none.

| figure | run |
|---|---|
| `sndr_db`, `sfdr_db` | trimmed tables |
| `sfdr_gain_db` | `sfdr_db` less the SFDR with the aux DAC held off (aux entries cleared, same fine-gain entries) |
| `sfdr_aux_off_db`, `sndr_aux_off_db` | aux DAC held off |
| `sfdr_ideal_switch_db` | trimmed tables, p(x) = x |
| `sfdr_ideal_reservoir_db` | `vres` held at `vref`, fine-gain entries trimmed again for it |
| `model_vres_spread_mv` | spread of the mean `vres` after apply per coarse code in the trimmed run |
| `dnl_max_lsb`, `dnl_min_lsb` | largest and smallest DNL of codes 1 to 1022 in the code-density ramp |
| `inl_max_lsb`, `inl_min_lsb` | largest and smallest INL about the endpoint line in the same ramp |
| `missing_codes` | codes 1 to 1022 that the ramp never gave |

SNDR and SFDR take the signal bin against every other bin but DC, with no window (`tools/spectrum.tcl`).
The comparator noise in them is a .noise estimate. `make model` runs the bench at typ and plots both
spectra in dB of full scale (512 codes peak) into `doc/spectrum.png` with gnuplot.

The static linearity comes from a code-density test after the sine. A rising ramp from −1.0 to
+1.0 V differential, 128 levels a 1.8 Vpp LSB (145,636 conversions), is converted with the trimmed
tables and the noise on, seed 11 as in the sine runs. The noise is left on because a histogram
test of a converter in use includes it, and the fixed seed makes a run repeat exactly at every
corner. `tools/linearity.tcl` counts the output codes. The DNL of each inner code (1 to 1022) is
its count against their mean count, less one, and the INL of a code is the sum of the DNL below
it, the error of its lower transition about the endpoint line through the first and last
transitions. The endpoint line is taken because the widths alone fix it; a best-fit line would
centre the same errors about zero. Each end code must hold more hits than an average code, which
shows that the ramp overdrives both ends, or the bench fails. The bench prints the extremes and
the missing codes (no row reads them) and writes `code dnl_lsb inl_lsb` lines to `linearity.txt`
in its run folder. `make datasheet` plots that file from the last `signoff run` at typ into
`doc/linearity.png` and quotes its figures, and fails without it.

The model's DAC has no random capacitor mismatch, so its linearity is that of the search, the digital
correction and the modelled reservoir and comparator. At typ (`signoff sim signoff/adc.toml model
--corner typ` on commit 6a0004d, recorded in `doc/runs.md` with its run time) it has 10 missing
codes, all in coarse codes 0 to 2 and 13 to 15, whose fine-gain entries are 4 to 8. The fine search
resolves whole LSBs, and the output stage scales its fine part by 1 + g/256 before rounding, so
with g above zero about g/256 of the output codes in a coarse code's fine range are never given
and the codes between them are 1 + g/256 LSB wide. The INL therefore rises in a sawtooth of about
±0.7 LSB at the ends of the range. The same codes are missing with the noise off. The largest other
DNL lies within 8 codes of a coarse boundary (a multiple of 64 codes), where the conversions of
neighbouring coarse codes meet.

`tclsh model/convert_levels.tcl PARAMS VCM WORKDIR [--tables HOST_WRITES] LEVEL...` converts DC
levels (differential volts) with the model's noise off and prints one output code a line. With
`--tables` it takes the aux and fine-gain entries from a host write file (address and data a line,
all 32 addresses, as the trim writes it), and without it the model's own trimmed tables. `convert`
runs it on the converter's own host writes for `model_rms_lsb`, so that the model and the
transistors are compared on the same tables, and on the model's own tables for the diagnostic
`model_rms_own_tables_lsb`. The two trims each take the shallowest common drop within 0.05 mV of
their least predicted spread, and the predicted spread jumps by up to 0.3 mV from one common drop
to the next, so their entries can lie many steps apart (16 at code 0 at fast on commit dc883c2).

## Logic bench

`benches/logic.tcl` runs `model/logic_tb.sv`, which places `sar_ctrl` around the model with
nominal capacitances, an ideal switch, reservoir and comparator, and coarse thresholds 20 LSB off
the main DAC's in turn, so that the redundant 32r step is used at every boundary. The bench drives
the host port and checks:

| check | how |
|---|---|
| output codes | every conversion against the model's ideal conversion: the redundant search on exact levels in LSB, the fine part scaled by (1 + g/256) and rounded half up, clipped to 0 to 1023 |
| levels | each coarse threshold 0.3 LSB either side, the outer bin centres, beyond full scale, 300 random levels |
| fine-gain arithmetic | entries over the whole signed range (−32 to +31), written while converting |
| segments and aux entry | raised segments and aux code at the first fine comparison against the table of that conversion |
| table writes | tables as written before each sample edge; one aux and one gain write inside a conversion of that code must reach only the next conversion |

It prints `checks` and `failures`, and then `reset_unknowns` from `tests/logic/reset.tcl`, the reset
test in Icarus. Without that script the bench fails.

## Planted faults

| patch | slip | caught by |
|---|---|---|
| `tests/faults/sar_ctrl_table_copy.patch` | the active tables copy the shadows at cycle 6 instead of the sample edge | `logic.failures` |
| `tests/faults/cdac_side_c32r_count.patch` | C32r placed as 28 units in the side's schematic | `model.sndr_db` and `model.sfdr_db`, once the characterisation reads the netlist |

Neither is a `[[fault]]` entry of `signoff/adc.toml` yet. The logic fault needs the logic bench to
pass on a clean copy, which needs the reset test, and the circuit fault needs the model bench to
take its parameters from the netlists through the characterisation.
