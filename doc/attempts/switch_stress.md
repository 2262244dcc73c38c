# switch_stress

The row asks that no terminal pair of any device in the bootstrap switch exceeds the supply of the
corner at any instant, over track and hold frames with full-scale steps (`benches/switch_stress.sp`,
judged by `tools/stress.tcl`). The same deck at 1.08 V and 85 C is the row
`switch_stress_hot_low_supply`. Bulk pairs of NMOS devices in the substrate are printed apart as
`substrate_max_v` and not judged.

## Attempt 1

The turn-on order was changed: the kick runs on `track` itself, the bottom-plate reset XM6 (8 µm)
is driven from `stack` through its own inverter so that it holds the bottom plate until the gate is
up, XM8 makes `pass_gate` follow the bottom plate, and the gate discharge got a second cascode
(XM15). This removed the 1.38 V across XM8, XM10 and XM11 at typ, the 1.51 V on XM5 at fast and
1.74 V across the discharge cascode. Edge bumps remained at the track edge: 85 mV at typ and
130 mV at slow on `stack`, and smaller ones on `track_n` and `pass_gate`.

## Attempt 2

C4 (38 fF on `stack`), C5 (20 fF on `track_n`) and C6 (10 fF from `pass_gate` to the bottom plate)
take the bumps. The bump on `stack` is gone. The largest pair is now XM2's drain-source, from the
bump on `track_n`, for about 30 ps after the 100 ps edge.

| corner | largest pair, V | margin, mV |
|---|---|---|
| typ | 1.2285 | −28.5 |
| slow | 1.1221 | −42.1 |
| fast | 1.3401 | −20.1 |

Run: `signoff sim signoff/adc.toml switch_stress --corner CORNER` on commit cb39aaa, schematic. A
poly resistor in the `track` input was also tried in this attempt and gave no useful gain, so it
was not kept (its figure was not recorded).

## Attempt 3

C5 raised from 20 fF to 60 fF. The bump on `track_n` falls to 18.9 mV over the supply at typ
(1.2189 V), and the turn-off edge of `track_n` slows with it, so the change was not kept.

Run: `signoff sim signoff/adc.toml switch_stress --corner typ` on commit 9ad5961 with C5 at
6.4 µm square, schematic.

## Analysis

At the 100 ps edge the charge coupled through the gate-drain capacitance of XM1 and XM2 must leave
`track_n` through XM1 while it turns off, so the output of an inverter driven by such an edge
always rises above `vdda` for a moment. A larger capacitor only divides the bump. The same deck
also prints the largest level that a pair holds for 100 ps (`stress_held_v`): at typ it is XM6's
gate-drain, 1.2132 V, while XM6 sinks the kick current and the bottom plate sits 13 mV below
ground with XM6's gate at `vdda`. An NMOS that holds a node at ground while the node draws current
from ground always leaves that node below its source, so this pair too needs a gate below `vdda` during
the kick or a kick with no current through the bottom plate. Neither was built. In the clean-clone
`.ci/run` of commit 021512a the held level was 12.0 to 14.9 mV over the supply in all six cases of
the two rows, every one of them on XM6 but one on XM5, and the peak margins were −20.1 to
−42.1 mV. The row stays open in `signoff/pending`.
