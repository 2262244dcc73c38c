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
