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
