# Recorded runs

The converter's figures come from the transistor-level converter on the schematic netlists, with
the estimated wire loads of the cells (those of `cdac_side` from `spice/cdac_side_wires.spice`).
The drawn side's figures come from its extracted layout. The model's figures come from the
real-number model on parameters that block simulations at the same corner give.

## Converter at three corners

The whole `.ci/run` on a clean clone of commit 3cfb5d9 ran `convert` at each corner on the drawn
side's extraction (with the other cells on their schematic netlists and estimated wire loads). Each
corner ran the pass with the tables cleared and the probe pass in parallel beside the block
characterisation of the model, solved the table from them, ran the final pass, which the figures
describe, and converted the same levels with the model on the converter's tables and on its own.
The logic took each comparator decision after the routed capture delay, and every level followed a
conversion whose last coarse decision went the other way. The last two columns are the converter
at two crossings on the same circuit (commit ab74836, `signoff sim signoff/adc.toml convert
--corner slow --at temp=85` and `--corner fast --at vdd=1.08`, section on crossed corners).

| figure | typ | slow | fast | ss, 1.08 V, 85 C | ff, 1.08 V, 85 C |
|---|---|---|---|---|---|
| `vres_spread_mv` | 0.3018 | 0.1829 | 0.1746 | 0.1907 | 0.2191 |
| `vres_spread_untrimmed_mv` | 25.086 | 24.769 | 25.440 | 24.789 | 25.387 |
| spread predicted by the trim, mV | 0.138 | 0.157 | 0.150 | 0.171 | 0.205 |
| worst per-code prediction error, mV | 0.118 | 0.130 | 0.126 | 0.105 | 0.168 |
| rms misfit of the aux model over the probe pass, mV | 0.034 | 0.030 | 0.034 | 0.030 | 0.030 |
| `code_error_lsb` | 0.823 | 0.504 | 0.798 | 0.825 | 0.627 |
| `levels_converted` | 16 | 16 | 16 | 16 | 16 |
| `coarse_flips` | 16 | 16 | 16 | 16 | 16 |
| `span_vpp` | 1.9109 | 1.9247 | 1.8892 | 1.9274 | 1.8966 |
| `p_analog_uw` | 39.38 | 33.81 | 47.54 | 34.55 | 35.07 |
| `final_residue_lsb` | 1.320 | 1.299 | 0.636 | 1.273 | 2.266 |
| `model_rms_lsb`, converter's tables | 0.462 | 0.334 | 0.449 | 0.448 | 0.420 |
| `model_rms_own_tables_lsb` | 0.489 | 0.377 | 0.515 | 0.372 | 0.420 |
| aux entries, codes 0 to 7 | 102 77 56 38 23 16 9 5 | 102 77 56 38 23 14 7 5 | 109 86 62 45 33 24 15 13 | 102 77 56 38 23 14 7 5 | 102 77 56 38 23 14 9 6 |
| aux entries, codes 8 to 15 | 5 9 16 23 38 56 77 102 | 5 7 14 23 38 56 77 102 | 13 15 24 33 45 62 86 109 | 5 7 14 23 38 56 77 102 | 5 9 14 23 38 56 77 102 |
| fine-gain entries, codes 0 to 7 (8 to 15 mirror them) | 8 6 4 3 2 1 0 0 | 8 6 4 3 2 1 0 0 | 8 6 4 3 2 1 0 0 | 8 6 4 3 2 1 0 0 | 8 6 4 3 2 1 0 0 |

Every locked row of `convert` is met at the three corners and at both crossings. The residue
before the final comparison is missed at typ and slow and at both crossings
(`doc/attempts/final_residue.md`). The trim's worst per-code prediction of its final pass is 0.105
to 0.168 mV, and the spread stays within 0.31 mV. The model's agreement on its own tables is a
diagnostic beside the row, which takes the converter's tables.

The levels at the typical corner, as `make typ` prints them, in the order converted. The outer
levels lie at ±(900 mV + 2 LSB of the 1.8 Vpp full scale), and the others 6 to 18 LSB off their
bin centres on the 1.951 Vpp design span and 0.3 LSB off the integer grid.

| level | input, mV | code | fractional code | coarse code | vres after apply, mV | vres at the end, mV |
|---|---|---|---|---|---|---|
| 0 | −903.52 | 28 | 27.774 | 0 | 836.829 | 827.250 |
| 1 | 72.97 | 550 | 550.428 | 8 | 836.744 | 827.380 |
| 2 | 168.24 | 602 | 601.709 | 9 | 836.532 | 827.231 |
| 3 | −826.32 | 68 | 69.218 | 1 | 836.808 | 828.243 |
| 4 | −639.60 | 168 | 168.599 | 2 | 836.723 | 826.587 |
| 5 | 324.47 | 685 | 685.147 | 10 | 836.725 | 827.593 |
| 6 | 404.49 | 729 | 728.247 | 11 | 836.678 | 827.205 |
| 7 | −574.82 | 204 | 203.724 | 3 | 836.772 | 827.948 |
| 8 | −403.35 | 295 | 295.325 | 4 | 836.662 | 827.171 |
| 9 | 575.96 | 820 | 819.936 | 12 | 836.771 | 827.960 |
| 10 | 640.74 | 855 | 855.031 | 13 | 836.720 | 826.595 |
| 11 | −323.32 | 338 | 338.450 | 5 | 836.730 | 827.598 |
| 12 | −167.09 | 422 | 421.873 | 6 | 836.548 | 827.194 |
| 13 | 827.46 | 955 | 954.457 | 14 | 836.808 | 828.243 |
| 14 | 903.52 | 995 | 995.370 | 15 | 836.834 | 827.253 |
| 15 | −71.83 | 473 | 473.198 | 7 | 836.736 | 827.371 |

## Run times

`.ci/run` on a clean clone of commit 3cfb5d9, with an empty HOME and nothing beside the clone, on
8 cores with no other run on the machine: exit 0, `signoff/adc.toml` SIGNOFF OPEN (20 of 23 spec
items passed, the three failed items all in `signoff/pending`, faults 3 of 3 caught) and
`signoff/cdac_side.toml` SIGNOFF PASS. `/usr/bin/time` gave 30 min 17 s of wall time and 198 min
8 s user plus 1 min 3 s system, 199.2 CPU-minutes: within the 35 minutes, but 9.2 CPU-minutes over
the 190 CPU-minutes set for this work (`signoff/pending`). The specification check took 1,410 s,
of which `convert` ran 22.7 to 23.5 minutes at each corner side by side, and the faults 367 s.

Each bench's share was measured afterwards on a second clean clone of the same commit, with the
benches started together as the specification check starts them (`signoff sim signoff/adc.toml
BENCH --corner CORNER` under `/usr/bin/time`, user plus system):

| bench | typ | slow | fast | all corners, CPU-minutes |
|---|---|---|---|---|
| `convert`, with the model's characterisation that `model` shares | 43.3 | 45.5 | 44.0 | 132.8 |
| `startup` | 3.5 | 3.4 | 3.2 | 10.2 |
| `step_cost` | 1.2 | 2.2 | 1.1 | 4.5 |
| `flow`, one routed block for the three corners | | | | 9.8 |

The characterisation inside `convert` took 6.2, 7.0 and 6.9 CPU-minutes (typ, slow, fast; the
sums of its runs' own CPU times in the CI run), and the characterisation of the planted C32r fault
15.8 CPU-minutes in all. That leaves about 26 CPU-minutes of the whole run for the model runs
themselves, `dac_dnl`, `switch_stress`, `reservoir_recharge`, `logic`, the other two faults,
`signoff/cdac_side.toml`, the build and the unit tests, which were not measured one by one. The
converter took 17.5 minutes a corner in the run of commit e910271 below, against 23 minutes here,
on the same levels and passes with the main comparator's wider latch and reset the only change to
its netlist. Why that costs ngspice more time steps was not analysed.

`.ci/run` on a clean clone of commit e910271, with an empty HOME and nothing beside the clone, on
8 cores with no other run on the machine: exit 0, `signoff/adc.toml` SIGNOFF OPEN (20 of 23 spec
items passed, the three failed items all in `signoff/pending`, faults 3 of 3 caught) and
`signoff/cdac_side.toml` SIGNOFF PASS. `/usr/bin/time` gave 24 min 30 s of wall time and 152 min
41 s user plus 1 min 8 s system, 153.8 CPU-minutes, within the 35 minutes and the 190 CPU-minutes
set for this work. The specification check took 1,070 s, of which `convert` ran 17.5 minutes at each
corner side by side, and the faults 358 s. That is 101.6 CPU-minutes and 16 min 41 s less than the
run of commit e660ecc below. Between the two the circuit changed (smaller output pairs on fine 32r,
16 and 8, the stacked fine columns), `convert` runs the model once more on the levels, and the C32r
fault now counts as caught. No bench's share was measured on its own for this run, so the cause of
the drop was not analysed.

`.ci/run` on a clean clone of commit 9481a8e, with an empty HOME and nothing beside the clone, on
8 cores: exit 0, `signoff/adc.toml` SIGNOFF OPEN (18 of 23 spec items passed, the five failed
items all in `signoff/pending`, faults 2 of 3 caught, the third listed there because the row it
fails already misses at fast) and `signoff/cdac_side.toml` SIGNOFF PASS. `time` gave 39 min 25 s
of wall time and 246 min 16 s user plus 1 min 28 s system, 247.7 CPU-minutes, over both the 35
minutes and the 190 CPU-minutes set for this work. The specification check took 1,720 s and the
faults 581 s, against 1,465 s and 368 s in the run of commit afda301 (31 min 30 s, 205.9
CPU-minutes), which had the ascending levels, no capture delays, the coarse quantizer's four range
plates a side and the model's trim of the least spread. No bench's share was measured on its own
for this run. The same command on a clean clone of commit e660ecc, after the trim's and the flow
scripts' shared procedures, gave every figure of the table of values to the printed digit, exit 0
and the same verdicts, in 41 min 11 s and 253 min 52 s user plus 1 min 31 s system, 255.4
CPU-minutes. On the same machine with other runs beside it, `convert` on the drawn side took
51 min 47 s, 48 min 42 s and 46 min 18 s of CPU at typ, slow and fast (commit b7af739, three
passes and the characterisation, the model on the levels failing), `startup` 3 min 50 s at typ and
`step_cost` 1 min 23 s to 2 min 39 s a corner (commit 2cbfca6), and `signoff run
signoff/cdac_side.toml` 1 min 48 s. An earlier run of commit 46375a0, with other runs beside it on the machine for part
of the time, took 35 min 30 s and 223.2 CPU-minutes, and ended SIGNOFF FAIL on the model's agreement
at slow (0.529 LSB) before the model's trim was changed.

The run of commit 7bafa9c, on the schematic, took 30 min 50 s and 196.8 CPU-minutes. Four changes
brought the whole run from the 270.6 CPU-minutes and 50 min 21 s of commit e7898d2
to this. `tools/once.tcl` lets the benches of one signoff run share a result: `convert` and `model`
at the same corner share one characterisation (since commit 7bafa9c, design notes), the three corners of `flow` (which the stretch row
on the logic's power asks for) share one routed block, and the benches share one Verilator build of
the model. The characterisation itself went from about 600 to 220 to 320 CPU-seconds a corner
(`doc/model.md`). Each converter pass runs its 16 levels as two ngspice runs side by side, each
after its own two warm-up conversions, which simulates 20 conversions a pass instead of 18 and
halves the pass's wall time, and the passes simulate each group of parallel unit capacitors as one instance, which gives
the same figures to the printed digit in 23 % less CPU (`convert` at typ on commit 93a5315 against
commit 2100644's split passes: 33.3 against 43.3 CPU-minutes). Earlier clean-clone runs, in which
each corner was still characterised twice: commit 2ab65ac, before the shared model build and the
shorter parts, took 30 min 9 s and 192.3 CPU-minutes (user 190 min 54 s plus system 1 min 23 s),
and commit 94d6b1c took 32 min 53 s and 209.2 CPU-minutes (user 208 min 0 s plus system 1 min
12 s), with the same figures as the run above.

The share of each bench, from its own `time signoff sim` run (user plus system); the runs shared
the machine with other work, which inflates them against an idle machine:

| bench | CPU-minutes | run |
|---|---|---|
| `convert`, one corner, three passes with the routed port delays, the characterisation and the model on the 16 levels | 37.7 to 41.4 | typ, slow and fast, commit 221dbce; slow, commit 94d6b1c |
| `model`, typ, characterisation included (shared with `convert` in a whole run) | 5.3 | commit 94d6b1c |
| the characterisation alone, one corner | 3.7 to 5.4 | commit 97e72ec |
| Verilator build of the model, once a run | 0.5 | commit 94d6b1c |
| `flow`, once a run | 9.8 | commit 46b8dfe |
| `logic`, once | about 1 | commit 8e25950 |
| `startup`, one corner (five conversions) | 3.1 | fast, commit 75f4873 |
| `dac_dnl`, 20 seeds at typ | 17.3 | commit 1938b69 |
| `switch_stress`, one corner and its 1.08 V, 85 C case | 0.4 | typ, commit 8121b42 |
| `reservoir_recharge`, one corner, and each fault run | 0.03 | typ, commit 75f4873 |
| `signoff run signoff/cdac_side.toml`, whole with its fault | 2.2 | commit 211197e |

The planted C32r fault runs the model bench at the three corners on its own netlist, so it
characterises three times more. On a 2-core machine the whole run needs at least 99 minutes of the
120 that CI allows. The runs of commits 2ab65ac and 94d6b1c differ by 17 CPU-minutes, though the
later one has less work (a shared model build and 15 ns less a converter part). Both ran with 20 to
23 processes on the 8 cores, and the cause of the difference was not measured.

## The trim's model

The probe pass sets the entries 93 66 51 30 23 7 6 0 3 2 12 17 37 46 72 86 (codes 0 to 15), so that
within each mirror pair the entries differ and every aux bit toggles across the codes. From the
charge on the reservoir at the end of apply,

(1 + κ·d²)·(drop − drop₀) = (1 − drop/v₀)·Σ cost_b over the set bits,

with drop₀ the same code's drop with the tables cleared, d the coarse imbalance over 480 units and
v₀ the reservoir at the sample, the trim fits the seven bit costs and κ by least squares over the
16 codes of the probe pass and solves each entry for one common drop. At typ on commit 2c71386 the
bit costs were 1.69 to 16.7 mV (bit 0 to bit 6, 1.46 mV of it the charge of the 5 µm drivers on
both sides) and κ −0.026, the raised segments' load on the reservoir. On the circuit of commit
7a2cf84 with 1 µm drivers, the same trim (commit 951fc8c, `convert` at typ) gave a spread of
0.083 mV against 0.089 mV predicted, where the trim it replaced had given 0.439 mV against
0.215 mV.

## Accuracy of the spread

`tools/reltol_check.tcl` (the second half of `make reltol`) ran the final typical pass of commit
0700c94 again at half its reltol, with the same tables: 0.4393 mV at 1e-3 and 0.4479 mV at 5e-4,
0.0086 mV apart against the 0.05 mV that trim and spread runs allow. It has not been run again on
the present circuit. `startup` and `dac_dnl` now run at the same reltol of 1e-3: two mismatch seeds
of `dac_dnl` gave 0.1421 and 0.1708 LSB at 1e-4 and 0.1421 and 0.1711 LSB at 1e-3 (commit
7a2cf84, `signoff sim signoff/adc.toml dac_dnl --corner typ --samples 2`), in 27 % less time.

## Drawn side

The side is drawn on 16 rows: 38 main columns in a point-mirrored common-centroid block with a
segment's half to each column inside a ring of dummy units (the columns of small fine groups are
mirrored in x alone, their groups stacked from the bottom row), the main drivers in a row below the bus
block, and the 127 aux units left of the ring, beside their own drivers (`doc/cdac_side.png`,
written by `klayout -zz -r layout/picture.py` from the GDS of `make core` on commit 0756f21). Each
aux bit's units sit on one metal5 sheet in columns of up to 32 units straight above its driver,
whose output leaves metal1 above its p device and climbs on metal4 to the sheet's foot. An empty
column parts the 32-unit sheets, and the aux top plates are TopMetal1 strips tied to the ring (vss).
The slices of fine 4r, 4, 2 and 1 sit in a short fine row of their own between the bus block and the
ring, straight above their places in the driver row. Their taps lie on the vss bus line, `vdda` and
`vres` come up on metal3 from the driver row's rails (the `vres` line between two `vdda` lines), and
their inputs go down on metal3 to pins beside the others. Fine 2 and 1 land on short lines just
under the ring row. The risers of fine 4 and 4r pass through the ring row to lines 2.3 and 4.3 µm
above its centre, and the riser of fine 8 climbs on metal1 from the driver row past the bus block to
a line 6.3 µm above it, so none of the five has a line, a shield or a track in the bus block. Fine
16 and 32r keep their bus lines, with one vss shield between them and none on their outer sides. The
spares' vss tracks end on the ring row's plate instead of the vss bus line. Every output stage has
its bit's size: 5/1 µm for the segments, 3/0.6 µm for 32r, 2/0.4 µm for 16, 1.5/0.3 µm for 8,
0.5/0.3 µm for 4r, 4 and aux 16 to 4, 0.15/0.15 µm for fine 2 and 1 and aux 2 and 1, and 1/0.5 µm
for aux 64 and 32. Segment 11 has a range driver
and its input switch. In every slice the p inverter has its drain on the side away from the output
drain, because `dp` falls by the supply while the plate rises, so a fF between them costs the
reservoir about 2.3 times a fF to a rail.

`signoff run signoff/cdac_side.toml` on commit 2cbfca6 ended SIGNOFF PASS: zero errors in the kit's
KLayout deck, an LVS match (864 devices, 36 ports), the `side_dnl` row met at 0.181, 0.167 and 0.197
LSB (typ, slow, fast, against 0.7), and the planted layout fault (the fine group C16 typed with six
units a half instead of eight) caught by LVS. It took 48.1 s wall and 1 min 48.4 s of CPU (user plus
system) with other runs on the machine. The side is 203.3 by 98.9 µm, 20,113 µm², and carries 772 fF
of extracted wiring capacitance. The same command on commit dc883c2, with the smaller output pairs of
32r, 16 and 8, also ended SIGNOFF PASS, with `side_dnl` from 0.167 to 0.197 LSB over the corners
and the same area and wiring. On commit 0756f21 the columns of small fine groups (fine 1 and 2,
4 and 4r, 8 and 16) stack them from the bottom row, one spare row apart, mirrored in x alone, and
the same command ended SIGNOFF PASS with `side_dnl` from 0.172 to 0.204 LSB and 765 fF of wiring.
Its extraction against the estimated wire loads of the schematic (`signoff extract
signoff/cdac_side.toml cdac_side` on commit 0756f21; "all wiring" is every extracted capacitance of
the net besides its own MIM units, and the figures that changed give the point-mirrored columns of
commit dc883c2 in parentheses):

| net | estimate | extracted |
|---|---|---|
| `top` to the rails | 20 fF | 49.5 fF, and 115 fF to the bottom plates besides the units; none to `vres` or the aux plates |
| `vres` to the rails | 30 fF | 24.4 fF, 32.3 fF with all wiring |
| segment bottom plates (`bs`), to the rails | 3.7 fF | 10.0 to 24.5 fF |
| segment bottom plates, all wiring | | 30.3 to 48.2 fF |
| fine bottom plates (`bf`), to the rails | 0.6 to 3.7 fF | 2.0 to 19.1 fF |
| fine bottom plates, all wiring, `bf[0]` to `bf[6]` | | 3.24, 6.42, 7.55, 10.14, 15.90, 31.86, 32.33 fF (3.24, 8.50, 10.80, 12.03, 19.50, 30.82, 32.33 fF) |
| aux bottom plates (`ba`), to the rails | 0.6 to 6.9 fF | 1.3 to 21.4 fF |
| aux bottom plates, all wiring, `ba[0]` to `ba[6]` | | 1.89, 2.28, 3.10, 4.73, 7.60, 13.11, 22.56 fF |
| each output drain to its own `dp` and `dn` | | 0.14 to 0.17 fF and 0.10 to 0.13 fF |
| between two aux nets, between two fine nets | | at most 0.67 fF (`ba[5]`, `ba[6]`), at most 0.60 fF (`bf[3]`, `bf[4]`); none between a fine and an aux net |

On commit beaa11b the same extraction gave 17.97, 19.69, 22.30, 37.00 and 34.87 fF on `bf[2]` to
`bf[6]`, 3.17 and 8.33 fF on `bf[0]` and `bf[1]`, and up to 1.16 fF between two fine nets. Fine 2
and 1 now carry 0.07 and 0.17 fF more, where the landings of 4, 4r and 8 cross their tracks.
Fine 4, 4r and 8 stay above the 8 and 12 fF that the sag of their steps at the end codes would
need. In the kit's Magic extraction rules a wire costs 0.08 to 0.1 fF a µm whatever its metal,
mostly as fringe, and a fine net whose units sat in the top rows of the point-mirrored column
needed a track of about 44 µm in the array besides its plates, riser and landing line. The
stacked columns of commit 0756f21 keep the tracks of fine 1, 2, 4, 4r and 8 within the lowest
eight rows; fine 16, above fine 8 in its column, now climbs to row 12 in both halves.

`bf[0]` on commit beaa11b carried 1.00 fF on its output drain and riser (0.39 fF of it to `vdda`,
where the riser crosses the fine row's well), 0.28 fF on its landing line, 0.98 fF on its track
under the ring row and 1.04 fF on its plate, from a copy of that commit's script with the vias of
`bf[0]` cut and its pieces labelled, extracted with the Magic commands that `signoff extract` runs.
The fine inputs' metal3 runs down past the bus lines from the fine row, so `fine[1]` carries 1.85 fF
to `bs[0]`'s track 0.4 µm beside it, and the inputs of the fine row carry 0.11 to 0.18 fF each to
`vres`. The aux unit plates carry 0.33 to 0.39 fF a unit on the larger bits, about half to the
TopMetal1 (vss) over each unit, which must be 1.64 µm wide over a 1.155 µm MIM inside its 2.355 µm
plate, and half to the substrate (a copy of the script of commit e4b91ce with the aux sheets and
capacitors left out, extracted the same way).

The reservoir's cost of the smallest steps on this extracted side (`signoff sim signoff/adc.toml
step_cost --corner CORNER --out build/step_cost/CORNER`, commit 2cbfca6):

| figure | row | typ | slow | fast |
|---|---|---|---|---|
| `fine_lsb_mv`, fine bit 0 raised on one side | at most 0.5 mV | 0.351 mV | 0.329 mV | 0.379 mV |
| `aux_lsb_mv`, aux bit 0 raised on both sides | at most 0.8 mV | 0.553 mV | 0.523 mV | 0.592 mV |

The three runs took 1 min 23 s, 2 min 39 s and 1 min 31 s of CPU (user plus system) with other runs
on the machine. On commit beaa11b they gave 0.344, 0.323 and 0.371 mV for fine bit 0 and 0.553,
0.523 and 0.592 mV for aux bit 0, and on commit 7561867, whose side differs from that one only by a
ring row 0.5 µm higher and a fine well 0.1 µm taller, the slow run stopped at the fine step's edge
with "timestep too small" on `vfine0`. ngspice on the deck and netlist of that run went through with
the side's 0.15 fF between `fine[0]` and `vres` set to 0.1 or 0.2 fF, so the stop is numerical.

The side before (commit e4b91ce, every fine slice in the driver row with its plate reached over
the bus block, and 0.5/0.3 µm stages for fine 2 and 1 and aux 2 and 1) was 203.3 by 98.9 µm
(20,113 µm²). Re-extracted from that commit's script with the Magic commands that `signoff
extract` runs, it carries 6.25 fF on `bf[0]`, 13.9 fF on `bf[1]`, 1.96 and 2.35 fF on `ba[0]`
and `ba[1]`, and 0.42 to 0.46 fF from each output drain to its own `dp`. The side before that
(commit 211197e, the aux block in 14 array columns with bus lines under the array), re-extracted
against its own schematic of commit 130b78f, carried 16.1 to 40.3 fF on the aux nets, 13.9 to
39.1 fF of it to the rails, and was 23,044 µm².

The first drawn side (commit 1938b69, 33 columns of 22 rows with several nets' tracks in each
column) had 0.137, 0.127 and 0.149 LSB of `side_dnl` and up to 26 fF between aux nets.

## Drawn side in the converter

Since commit 2023014 `signoff/adc.toml` gives `cdac_side` its layout, so the converter benches
simulate the drawn side's extraction. Before the whole CI run, each corner ran once by hand on the
drawn side of commit 2cbfca6 (`signoff sim signoff/adc.toml convert --corner CORNER`, commit
b7af739). Those runs stopped after their three passes, because the model of that commit could not
convert the levels on an extracted side's parameters, and the figures below come from the passes'
records through the bench's own measurement procedures.

| figure | typ | slow | fast |
|---|---|---|---|
| spread after trim, mV | 0.227 | 0.165 | 0.212 |
| untrimmed spread, mV | 25.19 | 24.94 | 25.54 |
| code error, LSB | 1.177 | 0.614 | 0.803 |
| levels converted | 16 | 16 | 16 |
| span, Vpp | 1.910 | 1.924 | 1.887 |
| reservoir after apply, mV | 837.0 to 837.2 | 839.6 to 839.8 | 831.4 to 831.6 |
| final residue, LSB | 1.19 | 2.40 | 1.17 |
| CPU, user plus system | 51 min 47 s | 48 min 42 s | 46 min 18 s |

The slow and fast runs shared the machine with each other and with other runs (a load of 12 to 20
on 8 cores), which inflates their CPU time. The earlier attempts on the drawn side, which missed
full scale, are in `doc/attempts/core_in_converter.md`.

## Mismatch at typ

`make -j4 mc` runs the mismatch benches at the typical corner with the kit's mismatch libraries and
fixed seeds 1 to 20. The DAC bench's 20 seeds are part of every `signoff run` (0.112 to 0.298 LSB
in the clean-clone run).

The main comparator's input-referred offset (`comparator_offset`, a 40 mV differential ramp at
0.89 V common mode on 1.25 pF top-plate capacitors, 0.31 mV steps; `signoff sim signoff/adc.toml
comparator_offset --corner typ --samples 20` on commit 2c71386) has a mean of 0.34 mV and a sigma
of 5.11 mV over the 20 seeds, at most −10.32 mV (seed 17), that is 6.9 LSB at the top plate. The
converter treats it as an offset. Against the coarse quantizer's decisions it uses part of the
32 LSB either side that the 32r step leaves for the coarse-to-main error.

The coarse quantizer's block bench with mismatch (commit b5bb735, seeds 1 to 20; each seed runs
the 15 thresholds twice, 10 mV either side at the input) gave the threshold error of the coarse DAC,
read where the coarse top-plate difference crosses zero: mean 0.08 LSB, sigma 1.36 LSB, at most
2.43 LSB (seed 8). That figure leaves out the coarse comparator's offset. The comparator decided
against the 10 mV input at one of the two runs of every threshold in 8 of the 20 seeds, and in the
converter's first mismatch seed a level 16 LSB inside its bin was decided into the next coarse code.

`make -j3 mc-coarse` on commit cda2f4d measures the coarse thresholds with the comparator in the
loop (`benches/blocks/coarse_thresholds.sp`, one ngspice run a seed, fixed seeds 1 to 20 through
`tools/corner_header.tcl typ mismatch SEED`). Each probe is a transient from the sample through the
threshold's own decision, with the earlier decisions of its path applied as if right. The comparator
must take those earlier decisions right and its latch must have decided by 1.2 ns after the clock
edge, or the threshold fails. The probes bracket the input at which the coarse decision flips until
the bracket is below 0.25 LSB, within ±40 LSB of the main DAC's threshold, and the error is the
middle of the bracket less that threshold. The first two probes lie 10 mV either side of the main
DAC's threshold for k7, which the first decision takes, and for the other thresholds either side of
it plus the error last found among them. Their top-plate difference gives the coarse DAC's part
alone as in the block bench. Later probes are placed where the latch's split times at the two
bracket ends put the flip, so a threshold takes 3 to 6 runs. The bench takes 30 ps steps, which
placed five thresholds of seed 8 higher by 0.15 to 0.27 LSB than 5 ps steps did, and a 1 ns track,
which gives the same top plates as the block bench's 20 ns because the run starts from its operating
point while tracking. The target fails when a threshold of any seed was not bracketed or when a
seed's largest error lies beyond 32 LSB.

All 300 thresholds were bracketed. The combined error stays within the 32 LSB either side that the
32r step leaves at every seed. The largest is −20.06 LSB (seed 13, threshold k3), and the 300
thresholds have a mean of 1.14 LSB and a sigma of 8.32 LSB. The coarse DAC's part alone is at most
2.40 LSB (seed 8), against 2.43 LSB from the block bench. The 1,316 runs took 26 min 26 s user plus
14 s system, 26.7 CPU-minutes, in 9 min 36 s with three runs at a time.

| seed | largest combined error, LSB | threshold | coarse DAC alone, largest, LSB |
|---|---|---|---|
| 1 | 8.18 | k11 | 0.88 |
| 2 | 14.20 | k11 | −0.89 |
| 3 | 15.88 | k11 | −0.61 |
| 4 | −7.65 | k1 | −1.22 |
| 5 | 5.43 | k14 | 1.38 |
| 6 | 6.71 | k11 | 0.96 |
| 7 | −11.59 | k0 | −2.21 |
| 8 | 16.50 | k11 | 2.40 |
| 9 | 9.94 | k11 | 1.05 |
| 10 | −9.04 | k0 | 1.18 |
| 11 | 15.67 | k11 | 1.30 |
| 12 | 6.25 | k11 | −1.22 |
| 13 | −20.06 | k3 | 0.89 |
| 14 | 8.02 | k7 | −1.03 |
| 15 | −17.51 | k3 | −0.79 |
| 16 | 17.06 | k13 | 1.38 |
| 17 | −7.61 | k3 | −1.12 |
| 18 | −7.30 | k1 | −1.74 |
| 19 | 4.08 | k14 | −0.61 |
| 20 | 7.71 | k11 | 1.62 |

The comparator's offset sets the figure. Less the coarse DAC's part, the thresholds after the first
decision average −15.7 to 12.9 LSB per seed, a sigma of 8.1 LSB over the 20 seeds, and spread by 5
to 8 LSB within a seed. The kit's threshold mismatch of the 2 µm by 0.13 µm input pair (MK2, MK3)
alone gives a sigma of 6.1 mV at the top plates, 7.1 LSB at the input, because the top-plate
difference before decisions 2 to 4 moves by 0.47 mV per mV of input. Run by hand at typ without
mismatch (the same deck under `tools/corner_header.tcl typ`), the bench gives −3.12 LSB (k1) to 3.04
LSB (k14), with the coarse DAC's part within 0.57 LSB, so the comparator's threshold already moves
with the coarse code, by about 3 LSB at the outer thresholds.

The converter on two seeds, each trimmed on its own seed (`signoff sim signoff/adc.toml convert
--corner typ --samples 2`, commit b5bb735, schematic with estimated wire loads):

| figure | seed 1 | seed 2 | no mismatch |
|---|---|---|---|
| `vres_spread_mv` | 0.1377 | 0.1109 | 0.1231 |
| `vres_spread_untrimmed_mv` | 22.189 | 22.161 | 22.174 |
| worst per-code prediction error, mV | 0.014 | 0.015 | 0.019 |
| `code_error_lsb` | 0.644 | 0.851 | 1.051 |
| `levels_converted` | 16 | 16 | 16 |
| `final_residue_lsb` | 5.42 | 5.54 | 2.18 |

In seed 1 the level of code 2 was decided into code 3, and the trim took code 2's drop from the
fitted charge curve. The final residue grows with the main comparator's offset, because the search
converges to the comparator's threshold; its row is judged without mismatch.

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

## Model parameters at the typical corner

`make characterise CORNER=typ` on commit 45de84b ran `model/characterise.tcl` on the schematic
netlists with their estimated wire loads, the cells as `signoff/adc.toml` gives them, and wrote
`build/model/typ/params.txt`. Six ngspice runs, two at a time, took 601 CPU-seconds in 6 min 30 s:
221 s for the switch, 133 s for the comparator, 146 s for the two drops runs, 96 s for the coarse
thresholds and 3 s for the ac run. The section on the model at three corners gives what the model makes of them.

| parameter | typ | measured as |
|---|---|---|
| `unit_f` | 2.186 fF | ac current of one 1.155 µm cap_cmim at the corner |
| `segment_f`, `fine_f_0` to `fine_f_6` | 69.95 fF; 2.19, 4.37, 8.74, 8.74, 17.49, 34.97, 69.95 fF | unit counts of the side's netlist |
| `dummy_f` | 2.19 fF | unit count |
| `top_parasitic_f` | 73.4 fF | ac top-plate capacitance in hold at 0.89 V, bottom plates on ground and the comparator in reset, less its 548 units |
| `aux_f_0` to `aux_f_6` | 2.79, 5.07, 9.64, 18.79, 37.07, 73.65, 146.79 fF | units of one side and the bit line's wire load |
| `reservoir_f` | 16.168 pF | MIM bank and the wire loads on `vres` |
| `drop_cleared_v_0` to `drop_cleared_v_7` | 28.127, 33.619, 38.540, 42.363, 45.615, 47.905, 49.513, 50.270 mV | the converter's blocks driven without the logic, from 4.5 ns after the sample edge to the end of apply |
| `drop_cleared_v_8` to `drop_cleared_v_15` | codes 7 to 0 again within 3 µV | the same |
| `drop_aux_v_0` to `drop_aux_v_6` | 1.598, 1.826, 2.280, 3.180, 4.968, 8.514, 15.512 mV | each bit alone on coarse code 7, less that code's cleared drop |
| `comparator_noise_v` | 232 µV rms | .noise estimate at 0.92 V (217 µV at 0.86 V) |
| `comparator_offset_v` | −62 µV | the comparator alone on 1.25 pF top-plate capacitors, bisection to a 125 µV bracket at 0.86 and 0.92 V |
| `comparator_threshold_v` | 0.69 mV | the same bisection on the converter's top plates at coarse code 0 (−0.69 mV at code 15) |
| `comparator_delay_s` | 571 ps | clock edge to output crossing for 0.15 mV on 1.25 pF top-plate capacitors, at 0.92 V (567 ps at 0.86 V) |
| `coarse_threshold_v_0` to `coarse_threshold_v_14` | −2.96 (k1) to +2.97 (k14) LSB from 64-LSB steps of 1.832 mV | `benches/blocks/coarse_thresholds.sp` with the comparator in the loop, the latch read 2.3 ns after its clock edge, brackets below 1 LSB, 63 runs |
| `switch_a0` to `switch_a3` | −0.8 µV, 0.98782, 1.4·10⁻⁶ V⁻¹, −1.08·10⁻³ V⁻² | cubic fit of 50 held samples of the sine beside a delay on its slope, 30 µV rms left over |

The cleared drops spread by 22.145 mV, against the 22.174 mV that `convert` gave with the tables
cleared (commit 2c71386). The coarse thresholds lie within 0.23 LSB of the hand run without
mismatch in the section on mismatch, which read the output stage 1.2 ns after the clock edge and
closed its brackets below 0.25 LSB. The slow corner needs the later read and the wider bracket,
because there its latch had not split by 1.2 ns, and its output stage had not followed by 2.3 ns
for inputs within about 1 LSB of a threshold. An
aux bit draws far more than its capacitors, because it also charges the gate of its 5 µm driver
from the reservoir (about 0.3 mV of the 1.60 mV of bit 0 is the charge of its capacitors and bit
lines).

The switch's samples step 3.6 degrees along the alias of the sine and sweep it from +88 to −88
degrees, so each level is met on a rising and on a falling input. The cubic alone and the cubic
beside a delay on the input's slope then give the same coefficients, and the fitted delay is
−8.9 ps (the sample follows the middle of the track edge). Commit e09b01a swept one quarter of the
alias, which tied the slope's sign to the input's, and gave −1.5·10⁻⁴ V⁻² for `switch_a3`. At
reltol=1e-3 (commit 7b0d65d) the fit left 112 µV rms at typ and 380 µV at fast, with single
samples up to 1.5 mV off, so the switch runs at 1e-4. The cubic term alone would give about
−73 dBc of third harmonic at full scale.

These parts are estimates or left out:

- The comparator noise is a .noise estimate, because ngspice has no periodic noise analysis.
- The offset and threshold are known to ±62 µV, the half width of their last bracket.
- The loaded threshold is measured at the end codes only. It reverses sign between codes 0 and 15,
  so a single figure describes code 0, and the codes between were not simulated.
- The decision time is taken on 1.25 pF capacitors, not on the loaded sides.
- The aux bits are measured on code 7 only. The raised segments load the reservoir differently at
  other codes, which moves an aux drop by up to about 2.6 % from the capacitor counts.
- The coarse bench holds `vres` at 0.895 V through 100 Ω rather than on the reservoir.

`signoff sim signoff/adc.toml characterise --corner CORNER --out build/model/signoff_CORNER` on
commit 45de84b ran the same characterisation at the slow and fast corners, beside other work on
the machine (slow 714 CPU-seconds in 8 min 4 s, fast 614 CPU-seconds in 6 min 56 s). A sign-off
run at the typical corner on commit e09b01a gave the hand run's figures to the last digit, except the coarse
thresholds, which came out up to 0.16 LSB apart before the coarse bench was given the
configuration's solver options.

| figure | typ | slow | fast |
|---|---|---|---|
| `unit_f`, fF | 2.186 | 2.385 | 1.986 |
| `top_parasitic_f`, fF | 73.4 | 77.8 | 69.0 |
| `reservoir_f`, pF | 16.17 | 17.78 | 14.56 |
| `drop_cleared_v_0` and `_7`, mV | 28.13, 50.27 | 26.36, 48.41 | 30.49, 52.68 |
| `drop_aux_v_0` and `_6`, mV | 1.598, 15.51 | 1.418, 15.26 | 1.836, 15.83 |
| `comparator_noise_v`, µV rms | 232 | 226 | 271 |
| `comparator_offset_v`, µV | −62 | 62 | 62 |
| `comparator_threshold_v`, mV | 0.69 | 0.44 | −0.19 |
| `comparator_delay_s`, ps | 571 | 1305 | 389 |
| coarse thresholds less 64-LSB steps, LSB | −2.96 to 2.97 | −2.10 to 2.10 | −4.48 to 4.19 |
| `switch_a1` | 0.98782 | 0.98974 | 0.98493 |
| `switch_a3`, V⁻² | −1.08·10⁻³ | −1.05·10⁻³ | −0.98·10⁻³ |
| switch fit left over, µV rms | 30 | 25 | 28 |

The loaded threshold changes sign at the fast corner, as the final residue's attempts found for
the balance of the drivers.

## Characterisation in fewer runs

Commit 97e72ec cut the characterisation's simulation:

- The switch fits 15 samples of a sine at 7/15 of 10 MHz, which fall on every 24 degrees of it,
  instead of 50 at 2007/4096 of 10 MHz.
- The comparator's decision run takes 5 ps steps instead of 2 ps, and its loaded search runs at
  0.89 V alone, because 0.86 and 0.92 V gave the same thresholds and offset at every corner of
  e7898d2.
- The drops of codes 8 to 15 are those of codes 7 to 0, so two runs of nine 65 ns frames replace
  runs of 12 and 14 frames of 60 ns. The cleared frames of codes 0 to 6 raise a fine bit after
  their reading.
- The coarse search closes its brackets below 2 LSB instead of 1 LSB, from a first pair 5 mV
  either side of its centre instead of 10 mV.

`make characterise CORNER=CORNER` on commit 97e72ec, and on commit 076a058 (the characterisation of
e7898d2) at typ, one corner at a time with other work on the machine; user plus system CPU of the
ngspice runs, in seconds:

| run | typ, 076a058 | typ | slow | fast |
|---|---|---|---|---|
| `switch` | 178.0 | 44.1 | 82.8 | 61.0 |
| `comparator` | 95.0 | 50.9 | 59.7 | 55.7 |
| `drops_low` and `drops_high` | 106.5 | 67.8 | 97.9 | 81.9 |
| `coarse` (probe runs) | 59.6 (63) | 59.2 (53) | 78.2 (58) | 95.7 (74) |
| `capacitance` | 1.7 | 1.4 | 2.2 | 2.5 |
| all | 440.9 | 223.4 | 320.7 | 296.7 |
| wall time | 4 min 44 s | 2 min 12 s | 3 min 15 s | 2 min 39 s |

In the clean-clone CI run of e7898d2, under heavier load, the same characterisation took 554 and
571 CPU-seconds at typ (`convert` and `model`), 621 and 650 at slow and 583 and 622 at fast. The
076a058 run at typ gave that CI run's parameters to the last digit. The slow and fast corners of
commit 076a058 were not run again on this machine.

The parameters of 97e72ec against those of the CI run of e7898d2 at the same corner:

| parameters | typ | slow | fast | tolerance |
|---|---|---|---|---|
| capacitances, `comparator_offset_v`, `comparator_threshold_v` | unchanged | unchanged | unchanged | |
| `drop_cleared_v_*`, `drop_aux_v_*` | 2.2 µV at most | 2.4 µV | 2.7 µV | 5 µV |
| `comparator_noise_v` | −0.08 % | −0.02 % | −0.16 % | 1 % |
| `comparator_delay_s` | −0.8 ps | 0.0 ps | −1.2 ps | 1 % |
| `coarse_threshold_v_*` | 1.64 mV (0.90 LSB) at most | 1.91 mV (1.04 LSB) | 1.62 mV (0.88 LSB) | 1.5 LSB, the two brackets' half widths |
| `switch_a1` | +1.2·10⁻⁵ | +0.9·10⁻⁵ | +2.7·10⁻⁵ | 5·10⁻⁵ |
| `switch_a3` | +0.75 % | +0.59 % | +0.49 % | 2 % |
| `switch_a0`, `switch_a2` | 3.6 µV, −6.5·10⁻⁶ V⁻¹ | 0.3 µV, −0.2·10⁻⁶ V⁻¹ | 1.5 µV, −2.3·10⁻⁶ V⁻¹ | 10 µV, 10⁻⁵ V⁻¹ |

The switch fit leaves 26.7, 21.6 and 25.3 µV rms at typ, slow and fast (30, 25 and 28 µV with 50
samples). Its residuals follow the input smoothly rather than scatter, so fewer samples placed over
the whole sine give the same cubic. Four warm-up frames were kept: a run with one warm-up frame
put the sample of the second frame 68 µV off the fit at fast, against at most 48 µV for the later
ones.

The `fine` drops of the pair of fine bits, which the model does not read, are 1.58, 1.70, 1.97,
1.95, 2.48, 3.54 and 5.37 mV at typ (bits 0 to 6), 1.39 to 5.15 mV at slow and 1.83 to 5.66 mV at
fast.

The model bench of commit 076a058 (`benches/model.tcl` with `MODEL_PARAMS` naming the parameter
file, as `make model` runs it) on the parameters of each characterisation:

| figure | typ, e7898d2 | typ, 97e72ec | slow, e7898d2 | slow, 97e72ec | fast, e7898d2 | fast, 97e72ec |
|---|---|---|---|---|---|---|
| `sndr_db` | 58.21 | 58.22 | 58.23 | 58.25 | 58.41 | 58.38 |
| `sfdr_db` | 70.12 | 70.55 | 69.61 | 69.83 | 73.48 | 73.44 |
| `sfdr_gain_db` | 26.98 | 27.41 | 26.43 | 26.63 | 30.32 | 30.28 |

`signoff sim signoff/adc.toml model --corner typ` on commit f6b54b1 characterised the blocks in
225.6 CPU-seconds with the same parameters as the hand run and gave the same 58.22, 70.55 and
27.41 dB, in 4 min 10 s of CPU (user plus system) and 2 min 33 s of wall time for the whole bench.

With `tests/faults/cdac_side_c32r_count.patch` applied to a copy of commit 38b0a71, `make model`
characterised the faulty side and gave 44.98 dB of SNDR and 55.15 dB of SFDR at typ, so the
`sndr` row still catches the planted fault.

The 0.43 dB at typ come from the model's aux table, which takes the shallowest drop within 1 µV of
the least spread: with the drops of e7898d2 and the other parameters of 97e72ec the bench gave
58.23, 70.01 and 26.87 dB, and its entries for codes 0 to 7 were 95 96 69 46 38 28 15 24 instead
of 109 98 76 54 39 29 28 25. On the same model, `model/convert_levels.tcl` gives a `model_rms_lsb`
of 0.581, 0.459 and 0.437 LSB at typ, slow and fast on the new parameters against the transistors'
codes of that CI run (0.605, 0.459 and 0.437 on its own parameters).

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
`make crossed-converter` names the whole converter at ss, 1.08 V and 85 C (about an hour of CPU).
Its command ran on commit ab74836, and its figures are a column of the table under Converter at
three corners.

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

Two of these crossings ran again on the circuit with the fourth range segment and the sized output
stages. `make build/crossed/ss_1.32_-40_wcs/cdac_side.log` (the side's schematic with its estimated
wire loads, commit 4bbadbf) gives 0.003 LSB of systematic major-transition DNL, so that miss is
gone. `make build/crossed/ff_1.32_85_wcs/coarse_quantizer.log` (the coarse quantizer of commit
5acb90c, run on commit 9c98b1b) gives threshold errors of up to 9.6 LSB against the main DAC's
design thresholds, within the 12 LSB target, and a decision time of 0.33 ns. Its bench then probed
each threshold 10 mV (5.2 LSB) either side of the design threshold, so 10 of those probes fell on
the other side of the shifted thresholds.

The coarse quantizer with six range plates a side, whose bench probes 10 mV either side of its own
thresholds, ran again at all six crossings (`make build/crossed/CROSSING/coarse_quantizer.log` on
commit 9e4fe5f, three at a time). Every probe was decided right.

| figure | ss, 1.08 V, −40 C | ss, 1.32 V, −40 C | ff, 1.08 V, 85 C | ss, 1.08 V, 85 C | ss, bcs, 1.08 V, −40 C | ff, wcs, 1.32 V, 85 C |
|---|---|---|---|---|---|---|
| worst threshold error against the main DAC's, LSB | −9.60 | −9.68 | −8.09 | −9.69 | −8.20 | −9.58 |
| worst decision time, ns | 1.29 | 0.51 | 0.48 | 0.95 | 1.28 | 0.32 |
| wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |

The thresholds lie within the 12 LSB target at every crossing, and the slowest decision (1.29 ns at
the slow corner's own crossing) is the one that the controller's constraints take. With the sized
fine stages of 32r, 16 and 8, the side's schematic at the six crossings (`make
build/crossed/CROSSING/cdac_side.log` on commit 6291635, two at a time) gives 0.0048, 0.0054,
0.0026, 0.0042, 0.0030 and 0.0024 LSB of systematic major-transition DNL, in the order of the
table.

The main comparator with 8 µm latch NMOS, 6 µm latch PMOS and 1.5 µm reset PMOS (commit ab74836,
`doc/design_notes.md`) ran at all six crossings (`make build/crossed/CROSSING/strongarm.log` on
that commit, two at a time). Its noise meets the 300 µV target at every crossing. The loaded
threshold is the bench's case on two schematic sides with the reservoir at the typical converter's
level.

| figure | ss, 1.08 V, −40 C | ss, 1.32 V, −40 C | ff, 1.08 V, 85 C | ss, 1.08 V, 85 C | ss, bcs, 1.08 V, −40 C | ff, wcs, 1.32 V, 85 C |
|---|---|---|---|---|---|---|
| decision time for 0.15 mV, ns | 1.27 | 0.61 | 0.63 | 1.03 | 1.26 | 0.45 |
| input noise, µV rms | 146 | 163 | 246 | 207 | 146 | 240 |
| wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| loaded threshold at coarse code 0, mV | +0.49 | +2.41 | −1.05 | +0.12 | +0.54 | −0.12 |

The whole converter ran at two crossings on the circuit of ab74836 (`signoff sim
signoff/adc.toml convert --corner slow --at temp=85` and `--corner fast --at vdd=1.08`, the drawn
side extracted), and the model at five (`signoff sim signoff/adc.toml model` with the same
corners and `--corner slow --at vdd=1.32`; the two passives crossings by `model/characterise.tcl`
on their headers from `tools/corner_header.tcl` and the cells of a `convert` run, then
`benches/model.tcl` on those parameters).

The converter's figures at the two crossings stand in the table under Converter at three corners.
Every locked row of `convert` holds there. The model:

| figure | ss, 1.32 V, −40 C | ff, 1.08 V, 85 C | ss, 1.08 V, 85 C | ss, bcs, 1.08 V, −40 C | ff, wcs, 1.32 V, 85 C |
|---|---|---|---|---|---|
| `sndr_db` | 57.97 | 56.37 | 57.53 | 56.77 | 57.85 |
| `sfdr_db` | 70.59 | 67.21 | 70.51 | 68.91 | 72.24 |
| `sfdr_ideal_switch_db` | 71.92 | 71.53 | 71.52 | 68.92 | 74.59 |
| `sfdr_ideal_reservoir_db` | 71.20 | 68.40 | 70.31 | 68.42 | 71.84 |

The model's SFDR misses 68 dB at ff, 1.08 V, 85 C, where the third harmonic is the largest spur.
With the fast corner's switch cubic (−0.93·10⁻³ V⁻² in place of −1.16·10⁻³) the same parameters
give 67.92 dB, and with the loaded threshold set to 0 or to the fast corner's +0.19 mV (so that
the model's trim chooses other entries) 66.56 and 66.94 dB (SNDR 55.63 and 55.79 dB), so at that crossing the figure rests on
both the switch and the tables (`signoff/pending`). The switch's own deck of that characterisation,
run again by hand with other sizes and fitted the same way, gave a cubic of −0.95·10⁻³ V⁻² with an
18 µm sampling device, −1.01·10⁻³ with 20 µm, −1.40·10⁻³ with 32 µm and −1.56·10⁻³ with 40 µm
(24 µm: −1.16·10⁻³), and −1.22·10⁻³ with a 30 µm square boost capacitor. A 16 µm device stopped at
130 ns with "timestep too small". The narrower device does not bring the cubic below the fast
corner's, with which the model still misses the row there, so no size was changed.

## Model at three corners

The whole `.ci/run` on a clean clone of commit 3cfb5d9 gave, on the drawn side's extraction with
the fine drivers' charge in the model and its comparator noise from the .noise estimate (195, 151
and 241 µV rms):

| figure | typ | slow | fast | row |
|---|---|---|---|---|
| `sndr_db` | 57.85 | 57.78 | 57.23 | at least 56 |
| `sfdr_db` | 71.46 | 70.80 | 70.41 | at least 68 |
| `sfdr_gain_db` | 29.28 | 28.66 | 28.05 | at least 12 (stretch) |
| SFDR and SNDR with the aux DAC held off, dB | 42.18, 41.67 | 42.14, 41.66 | 42.37, 41.90 | |
| `sfdr_ideal_switch_db` | 72.13 | 72.36 | 71.42 | |
| `sfdr_ideal_reservoir_db` | 70.35 | 70.32 | 69.82 | |
| the model's `vres` spread after apply, mV | 0.100 | 0.154 | 0.126 | |
| the model's aux entries, codes 0 to 7 | 102 77 54 38 24 16 7 5 | 97 71 49 30 18 7 2 0 | 93 72 46 29 17 8 2 0 | |
| `comparator_threshold_v` at coarse code 0, mV | +0.81 | +0.69 | +0.19 | |
| `comparator_delay_s`, ns | 0.609 | 1.268 | 0.437 | |

With the narrower latch of commit e910271 the same run gave 56.99 dB of SNDR and 68.26 dB of SFDR
at fast, where the comparator's noise was 270 µV.

The first run of this section, before the drawn side:

`signoff sim signoff/adc.toml model --corner CORNER` characterises the blocks at the corner
(`model/characterise.tcl`) and runs the model (`doc/model.md`) on those parameters: its own aux and
fine-gain tables, then a 1.8 Vpp sine at 2007/4096 of 10 MS/s over 4096 conversions. Typ ran on the
working tree that became commit e2417c5, slow and fast on that commit. The comparator noise in the
model is the .noise estimate of the characterisation (232 µV rms at typ), because ngspice has no
periodic noise analysis.

| figure | typ | slow | fast | row |
|---|---|---|---|---|
| `sndr_db` | 58.21 | 58.23 | 58.41 | at least 56 |
| `sfdr_db` | 70.12 | 69.61 | 73.48 | at least 68 |
| `sfdr_gain_db` | 26.98 | 26.43 | 30.32 | at least 12 (stretch) |
| SFDR and SNDR with the aux DAC held off, dB | 43.13, 42.83 | 43.18, 42.89 | 43.16, 42.84 | |
| `sfdr_ideal_switch_db` | 71.48 | 72.72 | 74.10 | |
| `sfdr_ideal_reservoir_db` | 71.60 | 72.27 | 71.79 | |
| the model's `vres` spread after apply, mV | 0.147 | 0.240 | 0.262 | |

The characterisation took 601 to 714 CPU-seconds a corner (six ngspice runs, two at a time), most of
it the switch's sine at reltol 1e-4 (221 s at typ) and the comparator's searches (133 s). The model
itself, with its build in Verilator, took about 24 CPU-seconds.

`signoff sim signoff/adc.toml logic` on commit 8e25950 made the logic bench's 698 checks with no
failure and the reset test's 100 checks with no unknown output bit (`failures = 0`,
`reset_unknowns = 0`).

## Static linearity of the model at typ

`signoff sim signoff/adc.toml model --corner typ` on commit 6a0004d, without `MODEL_PARAMS`, so
the bench characterised the blocks first. Its parameters equal those of the clean-clone CI run of
commit e7898d2 at typ key by key, and its aux and fine-gain entries, SNDR, SFDR and `vres` spread
are that run's. The code-density ramp (`doc/model.md`) gave:

| figure | typ |
|---|---|
| `dnl_max_lsb` | 0.874 (code 903) |
| `dnl_min_lsb` | −1.000 |
| `inl_max_lsb` | 0.646 |
| `inl_min_lsb` | −0.702 |
| `missing_codes` | 10 (15, 48, 74, 117, 127, 896, 906, 949, 975, 1008) |
| DNL and INL, rms over codes 1 to 1022 | 0.145 LSB, 0.224 LSB |
| DNL and INL over codes 320 to 703 | −0.166 to 0.183 LSB, −0.272 to 0.196 LSB |

The bench took 4 min 57 s and 467.8 s user plus 3.5 s system, of which the characterisation's
ngspice runs took 444.2 s. The ramp alone, run again by hand through the bench's built model with
the same parameters and tables, took 7.7 s user and 0.1 s system for its 145,636 conversions, the
histogram and the file, and gave the same file. In a whole `.ci/run` the model bench runs six
times (three corners and the model fault's three), so the ramp adds about 0.8 CPU-minutes.

The same ramp was also converted by hand with `model::convert` on those parameters and tables:

| run | `dnl_max_lsb` | `dnl_min_lsb` | `inl_max_lsb` | `inl_min_lsb` | `missing_codes` |
|---|---|---|---|---|---|
| seed 11 (the bench) | 0.874 | −1.000 | 0.646 | −0.702 | 10 |
| seed 12 | 0.806 | −1.000 | 0.694 | −0.656 | 10 |
| seed 13 | 0.798 | −1.000 | 0.752 | −0.655 | 10 |
| noise off | 0.919 | −1.000 | 0.693 | −0.693 | 10 |
| noise off, fine-gain entries cleared | 0.280 | −1.000 | 1.500 | −1.456 | 1 (968) |

The ten missing codes are the same in every run with the trimmed tables, so they come from the
fine-gain correction and not from the noise. With the entries cleared the output stage skips no
codes, but the fine search's own gain leaves up to ±1.5 LSB of INL in the outer coarse codes. The seeds move the extremes by up
to 0.1 LSB. The model has no capacitor mismatch, so none of these figures holds the DAC's
mismatch.

`doc/linearity.png` and the datasheet's section on static linearity are drawn by `make datasheet`
from a whole `signoff run`, which has not been made on this commit, so neither is in `doc/` yet.
The plot of this run was drawn into `build/` only, to check `tools/linearity.gp`.

## Model on estimated parameters

The model (`doc/model.md`) has not yet run on parameters from block simulations. These figures
come from `tests/cases/model_params_estimate.txt`, a typical-corner estimate built from
`make budget`, the driver charge of the recorded trim and guessed comparator figures, so they show
that the model and its benches work and are not the converter's. The run was
`MODEL_PARAMS=tests/cases/model_params_estimate.txt make model` on commit ab3ed70, which also drew
`doc/spectrum.png`.

| figure | value |
|---|---|
| `sndr_db` | 57.95 |
| `sfdr_db` (HD3, bin 1925) | 71.47 |
| `sfdr_gain_db` | 28.43 |
| SFDR and SNDR with the aux DAC held off, dB | 43.04, 42.70 |
| `sfdr_ideal_switch_db` | 71.52 |
| `sfdr_ideal_reservoir_db` | 75.68 |
| spread of `vres` after apply over the coarse codes, mV | 0.144 |
| aux entries, codes 0 to 7 (8 to 15 mirror them) | 123 105 83 72 51 44 40 30 |
| fine-gain entries, codes 0 to 15 | 8 6 5 3 2 1 1 1 1 1 1 2 3 4 6 7 |

The bench took 22.2 s user and 1.8 s system at one corner through `signoff sim signoff/adc.toml model
--corner typ`, most of it for building the model in Verilator. signoff took none of its figures,
because the bench does not read the cells' netlists until the characterisation is placed in front
of it.

`tclsh model/convert_levels.tcl tests/cases/model_params_estimate.txt 0.6 build/model/levels` on
the 16 levels of `convert` gave the codes 16 75 173 208 298 341 423 473 550 600 683 725 815 850 948
1007, a code error of 0.70 LSB after gain and offset removal and a span of 1.865 Vpp. Against the
transistors' codes at typ (commit 2c71386) the DC code errors differ by 0.41 LSB rms. This is not
the `model_agreement` row, which needs the characterised parameters and the `convert` bench.

The logic bench (`SIGNOFF_DIR=build/logic tclsh benches/logic.tcl`, commit ab3ed70) made 698 checks
with no failure and then stopped, because `tests/logic/reset.tcl` does not exist yet. With
`tests/faults/sar_ctrl_table_copy.patch` applied it reported 2 failures, both a write made after a sample edge that
reached the apply step of that conversion: an aux entry of the initial table load, and the write
inside a conversion. Two unplanted slips tried by hand in a copy were also caught: the 4r
weight assembled as 8 (167 failures) and the fine-gain product subtracted (99 failures).

The circuit fault `tests/faults/cdac_side_c32r_count.patch` leaves 28 units on `bf[6]` in the
netlisted side (checked with `make build/sim/cdac_side.spice` in a patched copy). The estimate
with `fine_f_6` set to 28 units in place of 32 gave 44.71 dB SNDR and 55.30 dB SFDR, every fine-gain
entry at −32. It is not yet a `[[fault]]` entry, because the model bench reads its parameters from
a file and not from the netlist.

## Controller through the stock flow

`make port-delays` on commit 46375a0 (the same run as `make flow` and `signoff sim
signoff/adc.toml flow --corner typ`, which then check the table instead of writing it) takes
`rtl/sar_ctrl.sv` through the stock sg13g2_stdcell flow to detailed routing, with timing repair at
the flow's slow and fast Liberty corners at once. The bench then extracts the routed block with
the flow's RCX rules and times it in one OpenROAD session per Liberty corner, each with
`flow/sar_ctrl.sdc` and its 5 % early and late derates on cells and nets. One session per corner
is used because a session with both corners mixes the latencies of the generated strobes. The
power comes from the typical Liberty with the activity of a gate-level simulation of the routed
netlist in Icarus: ten conversions at 200 MHz, after both tables were written, with comparator
decisions from fixed seeds. The routed netlist gave the same ten codes as the RTL. Each session
also reports the routed port and capture delays.

| figure | value | row |
|---|---|---|
| `setup_slack_ns`, worst of the two corners | 0.0389 | met |
| setup slack, slow Liberty (1.08 V, 125 C) | 0.0389 ns | |
| setup slack, fast Liberty (1.32 V, −40 C) | 0.7681 ns | |
| `hold_slack_ns`, worst of the two corners | 0.0973 | met |
| hold slack, slow and fast | 0.0973 ns, 0.1292 ns | |
| `route_violations` after detailed routing | 0 | met |
| `logic_power_uw`, typical Liberty (1.2 V, 25 C), 200 MHz | 11,362 | stretch |
| clock tree power | 4,994 µW | |
| the 416 table registers on their own | 4,886 µW | |

The block has 509 registers at 45 % utilization after timing repair. Detailed routing ended with
0 violations after four passes (637, 127, 96, 0). The run took 7 min 12 s, 11 min 17 s user and
24 s system, 11.7 CPU-minutes.

The constraints as `flow/sar_ctrl.sdc` sets them:

| ports or registers | constraint |
|---|---|
| `clk` | 200 MHz |
| `clk_cmp`, `cclk` | generated clocks on the ports, the inverted clock, traced through the gate only |
| `cmp_p`, `cmp_n` | at most 1.31 ns, at least 0 ns after `clk_cmp` at its port |
| `ccmp_p`, `ccmp_n` | at most 1.29 ns, at least 0 ns after `cclk` at its port |
| `code`, `gain_active`, `fine_bits[7:1]` to `dout` | two cycles for setup, hold at the launching edge |
| `seg_p`, `seg_n`, `fine_p`, `fine_n`, `aux`, `csw`, `track`, `rechg`, `range_hiz` | at most 1.5 ns from the clock edge at `clk` |
| `hiz_rise` to `range_hiz` falling, `hiz_fall` to `range_hiz` | false paths, masked in the range release's gate |
| `cfg_we`, `cfg_addr`, `cfg_data`, `rst_n` | 0.2 to 1.0 ns after `clk` |
| `dout`, `valid` | 0 to 1.0 ns before the next `clk` |
| every input, every output | driven by sg13g2_buf_4, loaded with 20 fF |

The comparator inputs take each comparator's decision time at the slow corner. The main
comparator's is `comparator_delay_s` of the characterisation (1.305 ns for 0.15 mV, CI run of
commit e7898d2). The coarse comparator's comes from its block bench (`make blocks CORNER=slow
BLOCKS=coarse_quantizer` on the circuit of commit da58793), which finds each of its 15 thresholds
from two runs 10 mV either side of the main DAC's threshold on the 1.951 Vpp design span, and
times the decision in two more runs 10 mV either side of the threshold found, with the range step
on the strobe's edge as the routed block sends them:

| figure | slow | typ | fast |
|---|---|---|---|
| latch split to half the supply after the clock edge, worst (`decision_time_ns_worst`) | 1.082 ns | 0.469 ns | 0.383 ns |
| output difference crossing zero after the middle of the clock edge, worst (`output_time_ns_worst`) | 1.288 ns | 0.503 ns | 0.313 ns |
| threshold against the 1.951 Vpp design span, worst | −9.60 LSB | 8.98 LSB | −8.18 LSB |
| wrong decisions | 0 | 0 | 0 |

The output time is counted as `comparator_delay_s` is. It exists only where the outputs change;
where they hold the previous decision, nothing reaches the logic. The worst decisions are the last
ones at the outer thresholds, where the raised plates lift the PMOS pair's common mode to 0.39 V.
The bench's reference thresholds come from the 1.951 Vpp design span at a `vres` of 0.895 V, not
from the drawn side. `make budget` compares the coarse thresholds with the main DAC's at `vres`
after apply instead (Budget, below).

Because the comparators' output latches hold each decision until the next one, the earliest change
is taken at the strobe itself. The output arithmetic is loaded into `dout` at the end of cycle 18
from `code` (set in cycle 7), `gain_active` (cycle 3) and `fine_bits[7:1]` (cycles 10 to 16), which
have two cycles. The code is prepared for both values of `fine_bits[0]` (cycle 17), which then
selects one in the cycle that it keeps. The logic bench checks this at every output (below).

Slack of each group of paths in an OpenROAD session on the routed block and extraction of the run
above, one session a Liberty corner with `flow/sar_ctrl.sdc`:

| paths | setup, slow | setup, fast | hold, slow | hold, fast |
|---|---|---|---|---|
| `ccmp_p`, `ccmp_n` to the coarse registers | 0.441 ns | 0.926 ns | 2.466 ns | 2.459 ns |
| `cmp_p`, `cmp_n` to the fine registers | 0.107 ns | 0.768 ns | 2.842 ns | 2.618 ns |
| registers to the DAC and sampling controls | 0.039 ns | 0.865 ns | | |
| registers to `dout` | 1.561 ns | 3.984 ns | 0.469 ns | 0.195 ns |
| register to register | 1.290 ns | 2.600 ns | 0.413 ns | 0.164 ns |

On the coarse path at the slow Liberty, `cclk` leaves its port 0.381 ns after the falling clock
edge and the coarse register receives the clock 0.834 ns after the rising edge. After the 1.29 ns
of the comparator, the port buffer, the decision gate, one buffer and the selection take 0.82 ns,
and the register's setup 0.19 ns. `doc/attempts/setup_slack.md` has the four attempts at the row.

### Port delays into the converter

`make port-delays` (commit 46375a0) wrote `flow/port_delays.txt` from the routed block, without
derate, in ns. For each group of outputs into the analog blocks it gives the latest rise and fall
at any bit of the group after the clock edge at `clk` that launched it. `cclk` and `clk_cmp` rise
after the falling clock edge and fall after the rising edge, and `range_hiz` falls through its gate
after the falling edge and rises from its register after the rising edge. For each comparator's
pair of inputs it gives the capture delay: the path from the port through the decision gate and
selection to the register's setup, less the latency of that register's clock, for a rising and a
falling input. A decision must reach the port by that time after the rising clock edge.

| group | typ rise | typ fall | slow rise | slow fall | fast rise | fast fall |
|---|---|---|---|---|---|---|
| `seg_p`, `seg_n` | 0.877 | 0.847 | 1.371 | 1.327 | 0.594 | 0.578 |
| `fine_p`, `fine_n` | 0.870 | 0.842 | 1.359 | 1.317 | 0.590 | 0.575 |
| `aux` | 0.875 | 0.847 | 1.368 | 1.324 | 0.593 | 0.578 |
| `csw` | 0.892 | 0.860 | 1.391 | 1.346 | 0.605 | 0.587 |
| `track` | 0.488 | 0.475 | 0.776 | 0.752 | 0.320 | 0.309 |
| `rechg` | 0.484 | 0.472 | 0.771 | 0.748 | 0.317 | 0.307 |
| `range_hiz` | 0.541 | 0.312 | 0.864 | 0.494 | 0.355 | 0.202 |
| `clk_cmp` | 0.412 | 0.320 | 0.651 | 0.500 | 0.271 | 0.212 |
| `cclk` | 0.227 | 0.211 | 0.363 | 0.333 | 0.146 | 0.137 |
| `cmp_p`, `cmp_n` (capture) | 0.181 | 0.141 | 0.306 | 0.240 | 0.097 | 0.068 |
| `ccmp_p`, `ccmp_n` (capture) | 0.177 | 0.110 | 0.296 | 0.187 | 0.091 | 0.047 |

`tools/converter_deck.tcl` puts a d_buffer with the group's rise and fall delays at the corner of
the run (typ, slow or fast Liberty for the `typ`, `slow` and `fast` corners) between each output of
the co-simulated logic and its bridge into the blocks, less the 10 ps of the co-simulation's own
delay. The co-simulated logic takes each comparator decision on the ideal clock edge after a
d_buffer of the capture delay less the bridge's 10 ps, so a decision that reaches its port too late
for the routed registers is too late for the deck as well. `benches/startup.sp` includes the bench
without the deck writer and has neither.

A deck written by `deck::write` at typ with four conversions and the tables cleared (by hand on
commit 46b8dfe, one ngspice run of 2 min 50 s) converted the two warm-up levels to 473 and the
first two levels to 24 and 80. After the fall of `track` at the sample edge, `cclk` rose 1.782 ns
later, `seg_p[0]` 19.939 ns later and `clk_cmp` 31.909 ns later, which are 2.5, 20 and 32.5 ns plus
each group's typical rise less the typical fall of `track`.

The bench with the capture delays and the levels in turn-over order, at slow (`signoff sim
signoff/adc.toml convert --corner slow`), on the circuit before the range release and the larger
coarse range plates (commit e7ab15c) and after them (commit da58793, with the port delays of that
commit's own routed block, whose `clk_cmp` left 0.31 ns earlier than the table above gives):

| figure | commit e7ab15c | commit da58793 |
|---|---|---|
| coarse codes taken by the 16 levels in the trim's passes | 10 right, 6 wrong in both passes | 16 right |
| `coarse_flips` | not measured, the trim stopped | 16 |
| `code_error_lsb` | not measured | 0.754 |
| `levels_converted` | not measured | 16 |
| `vres_spread_mv` | not measured | 0.1868 |
| `span_vpp` | not measured | 1.9236 |
| `model_rms_lsb` | not measured | 0.450 |
| `final_residue_lsb` | not measured | 5.652 |

On commit e7ab15c the levels of codes 8, 9, 1, 13 and 5 took codes 7, 8, 0, 12 and 4, each right
after a conversion whose last coarse decision went the other way, and the level of code 2 took
code 3; the level of code 8 (73 mV) came out as 547 with the fine search saturated. The final
residue of commit da58793 comes from level 13 (827 mV), where the step of fine 2 was still settling
at the strobe of the next decision (1.5 mV/ns), so the reading before the last step came out short
and the last step's own size at 0.165 mV instead of about 0.75 mV. The main strobe now
leaves later (commit 46375a0, design notes).

### Logic after the change

The prepared selections leave the logic's behaviour as it was. Yosys (`read_slang`, `proc`,
`async2sync`, `equiv_make`, `equiv_simple -seq 5`, `equiv_induct -seq 5`, `equiv_status -assert`)
proved the module of commit 1f4a4e9 equal to that of commit 076a058 on all 589 matched signals,
every register and output. `signoff sim signoff/adc.toml logic --corner typ` on commit 46b8dfe made
1,047 checks with no failure (the 698 of before, and the 349 outputs at which the multicycle
sources were checked) and the reset test's 100 checks with no unknown output bit. With
`fine_bits[0]`, the one source that changes in the cycle before the output cycle, added to the
checked sources in a copy of the bench (`tclsh benches/logic.tcl` on commit d5e9950), it reported
175 failures.

## Reset test of the controller

`tclsh tests/logic/reset.tcl` on commit 87c2e9b compiles `rtl/sar_ctrl.sv` with Icarus
(`-g2012`), holds `rst_n` low with every other input unknown and the clock unknown for the first
10 ns, releases the reset with `cfg_we` low and `cfg_addr` and `cfg_data` still unknown, and runs
one frame after release with its output cycle (24 cycles). The comparator inputs carry a decision
from 0.5 ns after their strobe rises until 0.1 ns after it falls, and are unknown otherwise. All
73 output bits are checked 1 ns and 2 ns after every clock edge, 100 checks in all.

| figure | value |
|---|---|
| `reset_unknowns` | 0 |

With the reset of `dout` removed from a copy of the RTL, the test printed 10 and failed.
