# model_agreement

The row asks for at most 0.5 LSB rms between the model's and the transistors' DC code errors on
the 16 levels of `convert`, each converter's codes after its own gain and offset removal, with the
model's noise off and its parameters characterised at the same corner.

## Attempt 1

`convert` characterises the blocks beside its trim passes (`model/characterise.tcl`), converts the
16 levels with the model on those parameters (`model/convert_levels.tcl`, the model's own trimmed
tables) and compares the output codes (`measure::model_rms`).

| corner | `model_rms_lsb` |
|---|---|
| typ | 0.605 |
| slow | 0.459 |
| fast | 0.437 |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER` on commit e2417c5. The transistors'
residuals about their line lie between −0.56 and +1.23 LSB, the model's between −0.72 and +0.59 LSB.
Both are integer codes of levels that sit anywhere within their code bins, so each carries up to
half an LSB of rounding that the other need not share: two converters that agree exactly on their
transfer curves but differ by a few tenths of an LSB in offset would already differ by about
0.4 LSB rms on such levels. The largest single difference is the lowest level (1.28 LSB), where the
transistors' code error is largest.

## Attempt 2

The model's own aux table took the shallowest common drop whose spread lay within 1 µV of the
smallest, while the converter's trim takes the shallowest within 0.05 mV of its best
(`trim::spread_slack`). At typ the model's reservoir therefore sat about 7 mV lower after apply
than the transistors' (841.3 mV against 848.2 mV), with aux entries 95 96 69 46 38 28 15 24
against 88 58 31 33 13 9 8 4 for codes 0 to 7. `model::trim_aux` was changed to step its common
drop down from the deepest cleared drop in twentieths of aux bit 0 and to take the shallowest
within `trim::spread_slack` of the least spread, as the converter's trim does. On the block
parameters of e7898d2 alone the model then chose the converter's entries exactly at typ and fast,
and 90 61 46 35 15 11 9 5 against 97 73 52 30 21 11 9 6 at slow.

| corner | `model_rms_lsb`, parameters of e7898d2 | `model_rms_lsb`, parameters of 97e72ec | model SFDR, dB |
|---|---|---|---|
| typ | 0.515 | 0.515 | 68.31 |
| slow | 0.415 | 0.415 | 67.42 |
| fast | 0.346 | 0.468 | 69.56 |

Runs: `tclsh model/convert_levels.tcl PARAMS 0.6 DIR LEVEL...` on commit 17d3ea9 with the 16
levels of `deck::levels`, the parameter files that `convert` characterised in the clean-clone CI
run of e7898d2 or those of `make characterise CORNER=CORNER` on commit 97e72ec, and
`measure::model_rms` against the transistors' codes of that CI run. The SFDR is the model bench
(`benches/model.tcl` with `MODEL_PARAMS` set, as `make model` runs it) on commit 17d3ea9 with the
parameters of 97e72ec. The figure improved at typ and slow but still misses at typ, and the model's
SFDR at slow fell below the `sfdr` row's 68 dB, because at the shallower drop the model's own
table left 0.34 mV of spread after apply at slow, against 0.13 mV in the transistors' final pass.
The change was taken back (commit f46d6f1).

## Attempt 3

The transistors' reservoir falls by 9 to 10 mV between the end of apply and the end of the fine
search at typ, while the model, which gives the fine steps only the charge of their capacitors,
fell by about 3 mV. Each fine step also charges the gate of its 5 µm driver from the reservoir.
The characterisation's cleared frames of codes 0 to 6 now raise fine bit c on both sides 10 ns
after apply and read the reservoir 4.8 ns later (`drop_fine_v_0` to `drop_fine_v_6`, 1.58 to
5.37 mV at typ for the pair, against 0.2 µV over the same time without a raise). The model took
half of each pair's drop less its own capacitive part as the drivers' charge of one raise, scaled
like the apply drop.

| corner | `model_rms_lsb` | gain against the transistors' |
|---|---|---|
| typ | 0.554 | 0.9938 (0.9877 in attempt 2) |
| slow | 0.576 | 0.9952 (0.9886) |
| fast | 0.467 | 0.9912 (0.9853) |

Runs: `tclsh model/convert_levels.tcl` as in attempt 2, on commit b56e3e6 with the parameters of
97e72ec. The model's reservoir at the last comparison then lay 61.1 to 62.6 mV below `vref` over
the 16 levels, against 60.8 to 62.2 mV at the end of the transistors' conversions, deepest at the
same codes (2 and 13), and its gain came within 0.6 % of the transistors'. The figure grew at
typ and slow all the same, and the model bench on the same commit and parameters gave an SNDR of
56.05 dB and an SFDR of 67.33 dB at typ (the rows ask for 56 and 68). The change was taken back
with attempt 2 (commit f46d6f1). The fine frames stay in the characterisation, and the model does
not read them.

## Analysis

The transistors' output codes differ from their own fractional codes (the code plus the residue
after the last fine step, `level_NN_fractional_code`) by 2.26 LSB at level 0, 0.94 LSB at level 15,
0.84 LSB at level 11 and 0.68 LSB at level 13: the fine search decided wrongly and ran out of
redundancy. Rounding the transistors' own fractional codes would differ from their output codes by
0.70, 0.59 and 0.36 LSB rms at typ, slow and fast, so a model that reproduced the sampled charge
exactly but decided without such errors would still miss the row at typ. In attempt 2 at typ,
level 0 differs by 1.11 LSB, and the other 15 levels differ by 0.45 LSB rms.

Compared by fractional codes, which carry no rounding, the model of attempt 2 lies 0.30 LSB rms
from the transistors at typ and that of attempt 3 0.44 LSB rms, both on the parameters of 97e72ec.
The model's fractional codes came from a copy of the model that printed the top-plate difference
at each comparison, with the residue taken before the final comparison as `convert` takes it. Attempt 3 reproduces the sag, but not
where the decisions go wrong: its largest decision errors fall at levels 14, 10 and 13, not at
level 0. A step in `vres` at each raise does not describe when, within the 5 ns of a fine cycle,
the driver's charge reaches the top plates against the comparator's clock edge, and the loaded
threshold is taken at 0.873 V of `vres`, the cleared converter's, where the trimmed converter's
last decisions see about 0.838 V. The characterisation's comparator run at typ with `vres_last`
set to 0.838 V by hand gave 1.19 mV at code 0 there, against 0.69 mV.
A model of the fine cycle's timing on the reservoir and a loaded threshold at the trimmed
reservoir are the next steps, and attempt 3's SNDR and SFDR say that the sine figures of the
`model` bench may be optimistic while the fine steps' charge is left out.

## Attempt 4

The model now takes from the reservoir, at every rise of a fine bottom plate on either side, the
charge q_b that the bit's output stage takes beyond the bit's capacitor. The characterisation's
`drivers` run measures it on one side with the top plate and `vres` on ideal sources
(`doc/model.md`, characterisation). On the schematic side of commit c5a1601 at typ, q_b is 2.0 to
2.3 fC for the 0.5/0.3 µm stages of fine bits 0 to 3 and 12.7 to 14.8 fC for the 5 µm stages of
bits 4 to 6 (0.13 to 0.14 mV and 0.79 to 0.92 mV of the 16.2 pF reservoir). On the extracted side
of commit c946159 at typ it is 3.4, 7.2, 9.7 and 10.3 fC for bits 0 to 3 and 24 to 33 fC for bits
4 to 6 with the segments low, because the drawn fine plates carry 1.5 to 16 fF to ground and up to
11 fF to segment plates. With the segments raised, which returns the latter to `vres`, it is 2.5 to
7.8 fC and 21 to 27 fC. Three other changes came with it, each from a part of the transistors that
the model had left out:

- The range capacitance is taken from the netlist, the units whose bottom plates have an input
  switch on the boosted gate (144 units since segment 11 joined them), in place of three segments
  and C16.
- The range bottom plates hold what the `switch` run reads on them at the sample, 1 to 2 % less
  than the input swing (`range_a1` 0.981 at typ and 0.984 at slow on the schematic side), in place
  of the input itself. This closed most of the gain difference between the model and the
  transistors, 0.9 % at typ and 0.5 % at slow.
- The loaded comparator threshold is taken with the reservoirs at vref less 58 mV (0.842 V), where
  the trimmed schematic converter's last fine decisions fall (841 to 842 mV at the end of
  conversion), in place of 0.873 V. At typ it moved from 0.56 to 0.94 mV at code 0, at slow from
  0.31 to 0.81 mV.

The characterisation's coarse search also had to change, because at slow on commit c5a1601 one
probe of threshold k0 split by only 0.10 V at the read and stopped the characterisation. On an
extracted side each bottom plate's coupling to the top plate now counts in its weight, and each
segment has its own weight, because without them the model's steps came out 9 % short of its
sampled capacitance and the model bench failed with its outer coarse codes clipped.

On the schematic side, step by step, against the transistors' codes of `signoff sim
signoff/adc.toml convert` (typ: main's run on commit c5a1601; slow: the same command on this
branch's merge of it, whose own characterisation stopped in the coarse search and was repeated
with the fixed search):

| model | typ | slow |
|---|---|---|
| attempt 2's model (three range segments, no driver charge) | 0.737 | |
| range capacitance from the netlist | 0.352 | 0.502 |
| and the fine drivers' charge | 0.341 | 0.490 |
| and the held range bottom plates | 0.601 | 0.345 |
| and the threshold at 0.842 V | 0.389 | 0.490 |

Each step moves single levels by one code, and 16 integer codes place a step of 0.1 to 0.25 LSB
within their rounding, so the figures wander while the gain against the transistors' closes (at
typ 526.3, 528.0, 531.4 and 532.0 codes a volt against 532.8). The model bench at the second and
third steps, on the parameters of main's typ run, gave 58.37 dB of SNDR and 70.90 dB of SFDR
without the drivers' charge and 58.33 dB and 72.36 dB with it, so on the schematic side the
charge no longer costs SFDR as in attempt 3, where 5 µm stages drove every fine bit.

On the extracted side, which `signoff/adc.toml` now simulates, with the model of commit 0063202:

| corner | `convert` run | `model_rms_lsb` | codes a volt, transistors and model |
|---|---|---|---|
| typ | commit c946159 | 0.406 | 536.25, 536.71 |
| slow | commit ad51b97 (drawn side of commit 2023014) | 0.540 | 536.07, 534.59 |
| fast | commit c946159 | 0.326 | 542.64, 542.88 |

Each run's own characterisation came before the final drivers run, so its model on the levels
failed or used the former model, and the figures are `model/convert_levels.tcl` on the run's
levels with that characterisation's runs, the `drivers` run repeated and all collected again on
commit 0063202. The `drivers` run with the segments low alone gave 0.554 at typ and 0.578 at
slow. The model bench (`signoff sim signoff/adc.toml model --corner CORNER`, commit 0063202, the drawn
side) gives:

| corner | SNDR, dB | SFDR, dB | DNL, LSB | INL, LSB |
|---|---|---|---|---|
| typ | 57.63 | 70.90 | −1.000 to 1.869 | −1.728 to 1.824 |
| slow | 57.54 | 71.05 | −1.000 to 1.468 | −1.445 to 1.402 |
| fast | 55.62 | 66.90 | −1.000 to 2.407 | −2.361 to 2.308 |

The row stays missed at slow on the drawn side, and the bench's sine rows at fast. At typ the
same run's levels give 0.295 LSB with q_b set to zero. At fast the model bench on the same
parameters gives 58.20 dB of SNDR and 71.67 dB of SFDR with q_b set to zero, 57.56 dB and
72.76 dB with half of the segments-low q_b, and 54.90 dB and 66.66 dB with all of it
(`benches/model.tcl` with `MODEL_PARAMS`, commit 12d4e23). On the drawn side
q_b of the 5 µm stages reaches 31 fC, 1.9 mV of the reservoir at each raise, and at coarse code 0
about 1.6 mV of it reaches the top-plate difference. The figures suggest that a step at the raise
still overstates what the transistors' top plates see by the next decision. The trimmed extracted
converter's reservoir also lies at 837 mV after apply and 827 mV at the end of the conversion at
typ, 10 to 15 mV below the levels at which q_b (845 mV) and the loaded threshold (842 mV) are
taken. The next steps are the drivers' charge within the fine cycle against the comparator's
clock on the drawn side, and both levels taken from the characterised drops of the same corner
instead of fixed offsets from vref. The transistors' own decision errors remain as in the
analysis above: at typ their codes of levels 3 and 13 lie 0.93 and 0.75 LSB from their own
fractional codes.

## Attempt 5

The coarse quantizer's two more range plates a side (commit da58793) make its DAC draw 0.2 to
0.3 mV more from the reservoir before apply. On the parameters of the clean-clone CI run of commit
46375a0, the model's trim, which took the common drop of the least spread, then chose aux entries
122 99 77 58 44 35 28 25 at typ and slow, about 10 mV deeper than the converter's trim (101 77 54
38 24 16 7 5 at typ), and the figure came out at 0.480, 0.529 and 0.340 LSB (typ, slow, fast).
The model's trim now steps its common drop down from the deepest cleared drop in twentieths of
aux bit 0 and takes the shallowest within `trim::spread_slack` of the least spread, as the
converter's trim does (attempt 2's rule).

| corner | `model_rms_lsb` | model's aux entries, codes 0 to 7 | converter's |
|---|---|---|---|
| typ | 0.231 | 102 77 54 38 24 16 7 5 | 101 77 54 38 24 16 7 5 |
| slow | 0.399 | 97 71 49 30 18 7 2 0 | 94 72 47 30 18 7 2 0 |
| fast | 0.334 | 93 72 46 29 17 8 2 0 | 99 75 52 36 21 12 6 3 |

Runs: the model's own trim and the 16 levels (`model::trim_aux_model`, `model::trim_gain` and
`model::convert`, as `model/convert_levels.tcl` runs them) on commit 9481a8e with each corner's
parameters of that CI run, against its transistors' codes. The row is met at the three corners.
The model bench on the same parameters gives 57.61, 57.66 and 55.96 dB of SNDR and 72.24, 71.33
and 66.48 dB of SFDR, where attempt 2's rule had cost SFDR at slow on the parameters of 97e72ec.

## Attempt 6

With fine 32r, 16 and 8 on their smaller output pairs (commit dc883c2) the figure came out at
0.363, 0.488 and 0.539 LSB (typ, slow, fast), missed at fast. At fast the converter's trim chose
aux entries 109 86 62 45 33 24 15 13 and the model's own trim 93 72 46 29 17 8 2 0. Both take the
shallowest common drop within 0.05 mV of the least predicted spread, but the predicted spread
against the common drop is ragged (0.17 to 0.50 mV from one twentieth of aux bit 0 to the next,
because each set aux bit carries its own overhead), so small changes in the drops move either
choice by many entries. On its own tables the model's end codes lay 3 to 4 codes from the
transistors'. The model now converts the 16 levels on the converter's own host writes
(`model/convert_levels.tcl --tables`), which compares the two on the same tables. Its own trimmed
tables are still converted beside it and printed as `model_rms_own_tables_lsb`.

| corner | `model_rms_lsb` on the converter's tables | on the model's own tables |
|---|---|---|
| typ | 0.363 | 0.363 |
| slow | 0.440 | 0.488 |
| fast | 0.427 | 0.539 |

Runs: the model's own trim and `model::convert` on the 16 levels (the procedures that
`model/convert_levels.tcl` runs), on each table, with the characterisations and tables of
`signoff sim signoff/adc.toml convert --corner CORNER` on commit dc883c2, against the transistors'
codes of the same runs.
