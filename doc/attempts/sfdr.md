# sfdr

The row asks for at least 68 dB of SFDR with the same sine and model as the `sndr` row.

## Attempt 1

The same change and runs as attempt 1 of `doc/attempts/sndr.md`: the model takes the fine
drivers' charge from the reservoir at every raise, as characterised on the extracted side.

| corner | SFDR, dB | with the drivers' charge set to zero, dB |
|---|---|---|
| typ | 70.90 | |
| slow | 71.05 | |
| fast | 66.90 | 71.67 |

The row is missed at fast. With half of the charge the same parameters gave 72.76 dB.

## Attempt 2

The coarse quantizer's larger range plates (commit da58793) moved the model's own aux trim, which
took the common drop of the least spread, to entries about 10 mV deeper than the converter's trim,
and the model bench on the parameters of the clean-clone CI run of commit 46375a0 gave 55.63,
57.70 and 55.42 dB of SNDR and 65.10, 72.74 and 66.31 dB of SFDR (typ, slow, fast). The model's
trim now takes the shallowest common drop within `trim::spread_slack` of the least spread, as the
converter's trim does (`doc/attempts/model_agreement.md`, attempt 5).

| corner | SNDR, dB | SFDR, dB |
|---|---|---|
| typ | 57.61 | 72.24 |
| slow | 57.66 | 71.33 |
| fast | 55.96 | 66.48 |

Runs: `benches/model.tcl` with `MODEL_PARAMS` on those parameters, commit 9481a8e. The row is
still missed at fast, by the fine drivers' charge of attempt 1.

## Attempt 3

The change and runs of attempt 3 in `doc/attempts/sndr.md` (fine 32r, 16 and 8 on output pairs
sized to their plates, commit dc883c2).

| corner | SFDR, dB |
|---|---|
| typ | 72.40 |
| slow | 71.34 |
| fast | 68.67 |

The row is met at every corner, by 0.67 dB at fast. On the converter's own tables of the same runs
the model gives 70.87, 69.98 and 67.65 dB (typ, slow, fast), so at fast the row holds only on the
model's own trim, which lands 16 aux entries shallower than the converter's. The remaining fine
drivers' charge is mostly plate wiring. With all of it set to zero the same fast parameters give
72.53 dB on the converter's tables, and with that of 4r and 4 alone set to zero 69.74 dB.

After the columns of small fine groups were stacked (commit 0756f21), the model bench on the
characterisations of `signoff sim signoff/adc.toml convert --corner CORNER` gave 71.71, 70.51 and
68.26 dB (typ, slow, fast), the same as the clean-clone CI run of commit e910271. On the
converter's own tables of that CI run the same sine gives 69.69, 68.85 and 68.41 dB, so the row
then holds on either table. The margin at fast is fragile in both directions: on the fast
parameters of that run, 5 fC less on any one of fine 32r, 16 and 8 gives 71.6 dB through the model
bench's own trim, and 3 fC less on 4r gives 70.05 dB (`benches/model.tcl` with edited parameters),
because each change moves the trimmed fine-gain entries.
