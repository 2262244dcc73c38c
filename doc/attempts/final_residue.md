# final_residue

The row holds the largest top-plate difference just before the final comparison, over the 16
levels of `convert`, at 1.25 units of the last fine step. It guards the main comparator's
threshold in the converter, which followed the coarse code: before any change the typical pass
with the tables cleared left 3.3 to 3.8 LSB at the end codes, and ten of the sixteen final
decisions went against the sign of the residue.

## Attempt 1

The kickback of the comparator pulls both top plates down by about 21 mV within 0.2 ns of the
`clk_cmp` edge, and the bottom plates follow through their drivers. The 1 µm PMOS drivers to `vres`
moved about twice as far as the NMOS drivers to ground, so the top-plate difference moved by
8.9 mV at code 0 while the latch decided. The `vres` drivers (MPo, MPro) were widened to 2.5 µm
to match the ground drivers' on resistance.

| corner | largest residue, LSB | decisions against the residue |
|---|---|---|
| typ | 1.02 | 3 of 16 |
| slow | 1.24 | 1 of 16 |
| fast | 2.52 | 0 of 16 |

Runs: the cleared pass of `signoff sim signoff/adc.toml convert --corner typ` on commit 932c46d,
and short passes of the same deck at slow and fast, with the tables cleared, schematic with
estimated wire loads. The ratio that balances the drivers moves with the corner: the loaded case
of the comparator's block bench gave +1.38, +0.82 and −0.02 mV at code 0 (typ, slow, fast) with
2.2 µm drivers, +0.45, +0.07 and −1.05 mV with 2.5 µm and −0.35, −0.54 and −1.90 mV with 2.8 µm.

## Attempt 2

Both output devices of every driver twice as wide again (5 µm PMOS, 1 µm NMOS, the same ratio),
which halves the bottom-plate movement that the kickback causes and settles the drawn side's
bottom-plate wiring.

| corner | largest residue, LSB | at code |
|---|---|---|
| typ | 2.18 | 15 |
| slow | 1.43 | 15 |
| fast | 1.31 | 14 |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER` on commit 2c71386, trimmed final pass,
schematic with estimated wire loads. The residues at the end codes again carry the sign of the
coarse imbalance. The reservoir now sags 9.0 to 10.2 mV between the end of apply and the end of
the fine search at typ (6.6 mV with the 1 µm drivers), and that sag moves the top-plate difference
in proportion to the imbalance between the last decisions.

## Attempt 3

A capacitor from each comparator input to the comparator's internal clock, which rises as the
input pair's drains fall, was tried in the loaded case of the block bench (5 µm drivers, no wire
loads). The threshold at code 0 went from 0.73 mV (no capacitor) to 0.21, 0.07 and −0.49 mV at
typ, slow and fast with 8 fF, and to −0.26, −0.35 and −0.87 mV with 16 fF, with the slow decision
time at 1.35 and 1.40 ns. The spread over the corners stayed, so the capacitors were not kept and
the converter was not run with them.

Runs: `benches/blocks/strongarm.sp` by hand at each corner with the capacitors added to a copy of
the strongarm netlist, commit 1938b69.

## Attempt 4

The output pair of the small fine plates (`bf[4:0]`) and of the aux plates went back to 1 µm PMOS
and 0.5 µm NMOS, so that the last fine steps take less gate charge from the reservoir, while the
segments, 32r and 16 kept 5 µm and 1 µm against the kickback.

| corner | largest residue, LSB | spread after trim, mV |
|---|---|---|
| typ | 1.189 | 0.092 |
| slow | not measured | not measured |
| fast | 1.032 | 0.189 |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER` on commit b2a1d4e, schematic with
estimated wire loads. At slow the probe pass stopped at 988 ns with "timestep too small", so the
bench failed there. The change was reverted (commit 70a0e27) rather than land a converter that does
not simulate at one corner. It is the most promising of the four and needs the slow corner's
convergence found first.

## Attempt 5

The output stages are sized to their bits (R25, R26): 5/1 µm on the segments, 32r and 8, 0.5/0.3 µm
on 4r and 4, the smallest pair on 2 and 1, so each of the last three fine raises takes a tenth or
less of the 5 µm stage's charge from the reservoir. On the drawn side the slices of 4r to 1 sit in
a row next to the array, which took the wiring of 4r and 4 from 19.7 and 18.0 fF to 12.0 and
10.8 fF.

| netlist | corner | largest residue, LSB | commit |
|---|---|---|---|
| schematic, estimated wire loads | typ | 1.199 | c5a1601 |
| extracted side of e4b91ce (fine wiring 17 to 37 fF) | typ | 2.20, at codes 0 and 15 | c5a1601 |
| extracted side of beaa11b | slow | 2.34, at code 11 | 48842bf |
| extracted side of 2cbfca6 | typ | 1.19 | b7af739 |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER`, trimmed final pass, with `adc.toml`
giving `cdac_side` its layout where the netlist is extracted. At slow the step of the last fine
bit, read between the strobes of the last two comparisons, ranged from 0.78 to 2.23 mV over the
levels against the 1.41 mV that its capacitor gives, so the top plates move by up to 0.7 mV between
two comparisons besides the step itself. A small raise's sag moves the difference by about 0.3 mV at
the end codes, so most of that disturbance comes from elsewhere, most likely the comparator's
kickback around its decisions (not separated by a run).

## Attempt 6

Fine 32r, 16 and 8 on output pairs sized to their plates (3/0.6, 2/0.4 and 1.5/0.3 µm in place of
5/1 µm, commit dc883c2), which takes 4 to 7 fC less from the reservoir at each of those raises
(`doc/attempts/sndr.md`, attempt 3), so the reservoir sags less through the fine search.

| corner | largest residue, LSB | before (clean-clone CI run of e660ecc) |
|---|---|---|
| typ | 1.193 | 1.161 |
| slow | 1.521 | 2.036 |
| fast | 0.787 | 1.083 |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER` on commit dc883c2, extracted side. The
row is still missed at slow.

## Attempt 7

The columns of small fine groups stack them from the bottom row (commit 0756f21), which takes 2 to
3.6 fF of wiring off fine 8, 4r, 4 and 2, and the deck now reads the top plates before the last
step 0.1 ns ahead of that raise's input edge instead of ahead of the seventh strobe (commit
d38039a). At slow the old reading fell while the step before still settled and before the seventh
comparison's reset had left up to 0.65 mV on the top plates, so the measured last step ranged from
0.55 to 2.26 mV. With the new reading it lies between 1.07 and 1.63 mV at every corner.

| corner | largest residue, LSB | at coarse code | comparator's loaded threshold at code 0 |
|---|---|---|---|
| typ | 1.516 | 1 | +0.94 mV |
| slow | 1.001 | 0 | +0.81 mV |
| fast | 0.758 | 15 | +0.06 mV |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER` on commit 521a501 (the circuit of
0756f21 with the reading of d38039a), extracted side. At typ the seventh decision of level 3 took
+0.58 mV as below the threshold, which lies at about +0.81 mV at coarse code 1, and the last step
went the same way, so the residue about zero is 1.5 steps and about the threshold 0.8.

## Attempt 8

Segment and range PMOS of 5.7 µm against the 1 µm ground driver (commit 1ca9646) bring the loaded
threshold at code 0 to +0.38, +0.35 and −0.41 mV (typ, slow, fast; `benches/blocks/strongarm_loaded.cir`
on the extracted side, bisection by hand).

| corner | largest residue, LSB | at coarse code |
|---|---|---|
| typ | 1.496 | 15 |
| slow | 0.977 | 4 |
| fast | 1.370 | 15 |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER` on commit d38039a. The end codes'
residues grew, because at those codes the reservoir's sag over the last fine raises moves the
residue against the imbalance, and the threshold that followed the imbalance had offset part of it.
The model at fast gave 55.87 dB of SNDR and 67.62 dB of SFDR on those parameters, so the change was
taken back (commit 521a501).

## Attempt 9

The main comparator's latch was widened (8 µm NMOS, 6 µm PMOS) and its reset PMOS taken from 0.5
to 1.5 µm (commit ab74836), which takes its .noise estimate down at every corner and lets the latch
settle the top plates before the reading ahead of the last raise (`doc/design_notes.md`). With the wider latch on
the old reset the measured last step had fallen to 0.5 mV at fast and the residue had risen to
1.88, 1.64 LSB (typ, fast), and slow had stopped at 804 ns with "timestep too small".

| corner | largest residue, LSB | at coarse code | comparator's loaded threshold at code 0 |
|---|---|---|---|
| typ | 1.320 | 1 | +0.81 mV |
| slow | 1.299 | 12 | +0.69 mV |
| fast | 0.636 | 12 | +0.19 mV |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER` on the circuit of commit ab74836,
extracted side; the thresholds are the model's `comparator_threshold_v` of the same runs. The
measured last step now lies between 1.29 and 1.65 mV at every corner. Each of the two misses is one
seventh decision taken against a residue inside the threshold's offset (+0.41 mV at code 1 at typ,
−0.40 mV at code 12 at slow), so the row needs the loaded threshold within about a quarter of the
last step (0.33 mV) at every coarse code.

## Attempt 10

Two 2.2 µm cap_cmim capacitors (about 8 fF) from the comparator's inputs to its internal clock,
which rises as the tail turns on, on the circuit of attempt 9. They centred the loaded threshold at
code 0 (+0.31, +0.31 and −0.19 mV at typ, slow and fast).

| corner | largest residue, LSB | at coarse code | other figures |
|---|---|---|---|
| typ | 1.523 | 1 | model agreement 0.348 LSB |
| slow | 1.718 | 15 (−1.71 at code 0) | code error 1.056 LSB, decision time 1.314 ns |
| fast | 0.704 | 5 | model agreement 0.520 LSB |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER` on the working tree of commit ab74836
with the two capacitors added to `xschem/strongarm.sch`, extracted side. At slow the residue
before the last raise reached ±3.5 mV at codes 0 and 15 with opposite signs, which is the
reservoir's sag that the threshold had offset, as in attempt 8. The model agreement at fast missed
its row and the slow decision time passed the controller's 1.31 ns input delay, so the capacitors
were not kept.

## Analysis

Two effects remain, both proportional to the coarse imbalance: the common-mode kickback through
drivers of unequal impedance, whose ratio moves with the corner, and the reservoir's sag during
the fine search. Fine bit 0 alone takes 0.35 mV from the reservoir (`step_cost` at typ), and at
code 0 the top plate of the side whose segments sit on `vres` follows 480/548 of it, so the last
raise moves the difference by about 0.31 mV in the same direction whichever side it raises,
against its own step of about 1.38 mV (figures combined here, not a separate run). The kickback's
threshold leans the other way and offsets part of that drift, so attempts 8 and 10, which centred
the threshold alone, uncovered the sag at the end codes. A comparator front end that keeps the
kickback off the top plates (a preamplifier, or an input pair isolated from the regenerating
nodes) and a fine search whose raises take less from the reservoir must go together. The row stays
open in `signoff/pending`.
