# code_error

The row asks for at most 1.5 LSB of code error on the 16 DC levels of `convert` after gain and
offset removal, at every corner.

## The miss

With the routed port delays of the controller in the converter deck (`flow/port_delays.txt`) and
the top plates read ahead of each strobe, the row is missed at slow by 0.001 LSB.

| corner | `code_error_lsb` | without the port delays (clean-clone CI run of commit e7898d2) |
|---|---|---|
| typ | 0.985 | 1.230 |
| slow | 1.501 | 0.903 |
| fast | 0.505 | 0.511 |

Runs: `signoff sim signoff/adc.toml convert --corner CORNER` on commit 221dbce. At slow the largest
error is level 12 (553.82 mV), converted to 819 where its own fractional code is 820.68: the
comparator decided against a top-plate difference of up to 1.9 LSB of the last fine step
(`final_residue_lsb` 1.903 at slow), the fault that the final_residue row holds open. The trim
sets the reservoir 4.6 mV lower at slow than without the delays (843.9 against 848.5 mV after
apply), so the code's gain is larger and the end levels sit 1 to 4 codes further out.

No attempt at the row has been made yet.
