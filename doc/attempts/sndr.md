# sndr

The row asks for at least 56 dB of SNDR with a 1.8 Vpp sine near Nyquist at every corner, from
the model on parameters that block simulations at the same corner give.

## Attempt 1

The model takes from the reservoir, at every raise of a fine bottom plate, the charge that the
bit's output stage and its plate's wiring take beyond its capacitor, as the characterisation
measures it on the extracted side (`doc/attempts/model_agreement.md`, attempt 4). On the drawn
side this reaches 31 fC a raise for the 5 µm stages of 32r and 16.

| corner | SNDR, dB | with the drivers' charge set to zero, dB |
|---|---|---|
| typ | 57.63 | |
| slow | 57.54 | |
| fast | 55.62 | 58.20 |

Runs: `signoff sim signoff/adc.toml model --corner CORNER` on commit 0063202 (drawn side of commit
2cbfca6), and `benches/model.tcl` with `MODEL_PARAMS` on the same fast parameters with the charge
set to zero (commit 12d4e23). The row is missed at fast. The same parameters with half of the
charge gave 57.56 dB, and the model's agreement with the transistors at typ is better without the
charge (0.295 against 0.406 LSB rms), so the step at each raise may overstate what the
transistors' top plates see by the next decision. Less wiring on the plates of 32r and 16, and a
model of when that charge lands within the fine cycle, are the next steps.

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

The output pairs of fine 32r, 16 and 8 were sized to their plates: 3/0.6, 2/0.4 and 1.5/0.3 µm in
place of 5/1 µm, with the same ratio as the other stages, so that each still pulls its plate to
`vres` and to ground with about one on resistance. A bench of one stage with its predrivers
showed the 5 µm stage itself taking 12.6 fC from `vres` at fast beyond its load, and the 3, 2 and
1.5 µm stages 7.6, 5.1 and 3.8 fC. The 32r plate (66 fF with 12 fF of wiring) still settles within
0.14 mV 2 ns after its edge at slow. On the extracted side the characterisation at fast gives
`driver_q_6`, `driver_q_5` and `driver_q_4` of 27.7, 27.5 and 17.4 fC, against 31.7, 33.5 and
24.5 fC. The rest of each is the plate's wiring, 12 to 16 fF to ground on these three bits.

| corner | SNDR, dB | SFDR, dB |
|---|---|---|
| typ | 57.64 | 72.40 |
| slow | 57.32 | 71.34 |
| fast | 56.89 | 68.67 |

Runs: `signoff sim signoff/adc.toml model --corner fast` and `benches/model.tcl` on the
characterisations of `signoff sim signoff/adc.toml convert --corner CORNER` at typ and slow, commit
dc883c2. The row is met at every corner. The model bench takes its own trimmed tables. On the
converter's own tables of the same runs the model gives 57.48, 57.64 and 56.14 dB (typ, slow,
fast): at fast the converter's trim took aux entries 16 deeper than the model's (109 against 93 at
code 0), which costs 0.8 dB there.

After the columns of small fine groups were stacked (commit 0756f21, `doc/design_notes.md`), the
model bench on the characterisations of `signoff sim signoff/adc.toml convert --corner CORNER`
gave 57.69, 57.37 and 56.99 dB (typ, slow, fast), the same as the clean-clone CI run of commit
e910271, and 57.68, 57.42 and 56.57 dB on the converter's own tables of that run.
