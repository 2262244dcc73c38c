# vres_spread

The row asks for at most 0.5 mV of reservoir spread after apply over the 16 coarse codes, after the
table trim, at every corner.

## Attempt 1

The trim solved the aux entries from the cleared pass and the pass with aux code 64 on every code,
ran a check pass with those entries, fitted the drop of each of the seven aux bits by least squares
over the known and check passes, and solved the entries again from those bit drops.

| corner | spread, mV | untrimmed, mV | predicted by the trim, mV |
|---|---|---|---|
| typ | 0.409 | 22.68 | 0.117 |
| slow | 0.297 | 22.59 | 0.182 |
| fast | 0.545 | 22.83 | 0.153 |

Run: `signoff sim signoff/adc.toml convert --corner CORNER` for each corner on commit 12bcc94, schematic
netlists. The fast corner missed the row. Mirror codes (c and 15 − c) agreed to 2 µV, so the miss
is not simulation noise: the seven free bit drops were poorly conditioned (the 16 check entries
come in mirror pairs) and ignored that a code's own aux step changes by 2.7 % with the load that
the raised segments put on the reservoir. Predictions of the final pass were off by up to 0.4 mV.

## Attempt 2

The trim now keeps each code's own aux step from the known pass and fits one number, the overhead
in aux steps that every set bit adds (driver charge), from the check pass. On the data of attempt 1
this model predicted the final pass within 0.18 to 0.20 mV at the three corners and placed the
predicted spread at 0.17 to 0.22 mV.

| corner | spread, mV | untrimmed, mV | predicted by the trim, mV |
|---|---|---|---|
| typ | 0.439 | 22.68 | 0.215 |
| slow | 0.344 | 22.59 | 0.196 |
| fast | 0.328 | 22.83 | 0.167 |

Run: `signoff run signoff/adc.toml` by `.ci/run` on a clean clone of commit 0700c94, schematic
netlists. The row is met at the three corners. The typical corner keeps 0.06 mV of margin, so the
next change to the aux drivers or the trim must be checked against this table.
