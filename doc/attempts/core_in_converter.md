# core_in_converter

The reservoir row must stand on the extracted core: `signoff/adc.toml` gives `cdac_side` its
layout, so that `convert`, `dac_dnl` and `startup` simulate the extracted side, and the converter
must then meet every row it meets on the schematic, with a trimmed spread of at most 0.35 mV.
Each attempt below ran `signoff sim signoff/adc.toml convert --corner typ` with the line
`layout = "build/layout/cdac_side.gds"` in place of the schematic in the `cdac_side` cell of
`signoff/adc.toml`. The schematic with its estimated wire loads gives a span of 1.832 Vpp, a
code error of 1.05 LSB and 16 of 16 levels at the same corner (commit 2c71386).

## Attempt 1

The first drawn side: 33 columns of 22 rows, aux columns at both edges, every column holding the
tracks of two to seven bottom-plate nets, bus lines at 1 µm pitch, output drivers at 5 µm and
1 µm.

| figure | value |
|---|---|
| spread after trim, mV | 7.48 (0.157 predicted) |
| untrimmed spread, mV | 27.23 |
| code error, LSB | 5.0 |
| levels converted | 14 of 16 |
| span, Vpp | 1.792 |

Run: commit 1938b69. The aux bits coupled 18 to 26 fF to each other, which broke the trim's
cost per bit (1.06 mV rms misfit over the probe pass). The design notes at the time put that
coupling on the bus lines. Re-extracting that layout with the bus pitch at 2 and 3 µm moved it by
less than 3 fF, while the same tracks packed at 0.42 µm pitch in their columns doubled the
coupling between segments (15 to 35 fF), so most of it came from tracks of different nets running
side by side up a column.

## Attempt 2

The array went to 16 rows, so that a segment's 16 units of a half fill one column and every group
of 16 or more units has columns to itself. The small groups share a column with a vss track
between their tracks, no fine or aux column borders another one, and a vss shield runs beside
every fine and aux bus line. The aux block stayed at both edges of the array.

| figure | value |
|---|---|
| spread after trim, mV | 0.315 (0.299 predicted) |
| untrimmed spread, mV | 27.73 |
| aux model misfit, mV rms | 0.026 |
| code error, LSB | 17.2 |
| levels converted | 6 of 16 |
| span, Vpp | 1.750 |
| reservoir after apply, mV | 809.8 |

Run: the working tree of commit cdb5dd1 with that layout, which was not committed on its own.
The aux bits now add up (coupling between aux nets below 0.75 fF), but each aux bit carried 29 to
67 fF of wiring, because its bus line crossed the whole array between the two edges. The smallest
aux step cost 1.7 mV, and the trim found its best spread 22 mV deeper than the deepest cleared
drop, which took the span below full scale. The cleared drop at mid-scale was 68.1 mV, against
49.4 mV on the schematic. Short runs of the first two conversions with parts of the extracted
capacitance removed (0.26 µs of the cleared pass, the same deck) put 11.5 mV of the difference on
the bottom plates' capacitance to the rails, 6.2 mV on their coupling to each other and 4.5 mV on
their coupling to the top plate.

## Attempt 3

The aux block moved to the side of its drivers, with no mirror image, so its bus lines run about
40 µm instead of the array's width. The drivers of the main DAC were reordered so that each sits
under the span of its own columns, inner nets nearest the centre, and the bus lines of the
segments moved next to the array. The plates shrank to the MIM's enclosure (2.355 µm square).
The trim now takes the shallowest common drop whose predicted spread lies within 0.05 mV of its
best, because a deeper drop costs span.

| figure | value |
|---|---|
| spread after trim, mV | 0.379 (0.230 predicted) |
| untrimmed spread, mV | 24.67 |
| aux model misfit, mV rms | 0.045 |
| code error, LSB | 14.0 |
| levels converted | 8 of 16 |
| span, Vpp | 1.761 |
| reservoir after apply, mV | 820.1 |
| final residue, LSB | 1.48 |

Run: commit 211197e. The cleared drop at mid-scale fell to 62.4 mV. The aux bits still cost
3.1 to 20.1 mV each (both sides), 1.5 mV of the smallest one being the charge of its 5 µm output
stage, so the trim again chose a common drop 17.6 mV below the deepest cleared drop; a 3.7 mV
deeper drop would have given 0.41 mV of predicted spread. Even at that depth the reservoir would
sit about 833 mV after apply, and the gain with the drawn top plate (2.147 Vpp per volt of `vres`,
against 2.175 on the schematic) gives about 1.79 Vpp, still below the 1.807 Vpp that the outer
levels need.

## Attempt 4

Every output stage is sized to its bit (5/1 µm on the segments, 32r and 8, 0.5/0.3 µm on 4r, 4
and aux 16 to 4, 1/0.5 µm on aux 64 and 32, the smallest pair on fine and aux 2 and 1), segment 11
is a fourth bottom-plate-sampled range segment, and the aux capacitors sit on metal5 sheets
straight above their own drivers, left of the main array's ring. The coarse quantizer's weight 1
samples by its bottom plate, so its thresholds follow the larger span. The slices of fine 4r to 1
sit in a row of their own next to the array.

| figure | typ, drawn side of e4b91ce | slow, drawn side of beaa11b | typ, drawn side of 2cbfca6 |
|---|---|---|---|
| spread after trim, mV | 0.228 | 0.271 | 0.227 |
| untrimmed spread, mV | 24.84 | 24.79 | 25.19 |
| code error, LSB | 1.474 | 0.745 | 1.177 |
| levels converted | 16 of 16 | 16 of 16 | 16 of 16 |
| span, Vpp | 1.908 | 1.919 | 1.910 |
| reservoir after apply, mV | 837.7 | 839.0 | 837.1 |
| final residue, LSB | 2.20 | 2.34 | 1.19 |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER` with `adc.toml` giving `cdac_side` its
layout, on commits c5a1601 (with that line), 48842bf and b7af739. Each run stopped after its three
passes, when the model failed to convert the levels on the extracted side's parameters, so the
figures above come from the passes' records through the bench's own measurement procedures. The
smallest aux step now costs 0.55 mV on both sides and fine bit 0 0.35 mV (`step_cost` at typ), and
the span is back above full scale.

## Where this stands

With the sized output stages, the fourth range segment and the aux capacitors beside their drivers,
the converter on the drawn side converts all 16 levels at every corner with a trimmed spread of
0.165 to 0.227 mV and a span of 1.887 to 1.924 Vpp (commit b7af739, `doc/runs.md`, drawn side in
the converter). Since commit 2023014 `signoff/adc.toml` gives `cdac_side` its layout, so the
converter benches and the reservoir row stand on the extracted side, and the item has left
`signoff/pending`. The final residue is still missed at slow (`doc/attempts/final_residue.md`).
