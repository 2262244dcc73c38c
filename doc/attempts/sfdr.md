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
