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
