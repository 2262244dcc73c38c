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
