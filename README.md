# Bedquell

Bedquell is a 10-bit, 10 MS/s fully differential SAR ADC macro for IHP SG13G2 (sg13_lv devices,
1.2 V). Its 0.9 V reference needs neither a fast buffer nor a large decoupling capacitor. A 16 pF
cap_cmim reservoir is charged from the reference pin while the input is tracked and is then
isolated for the conversion. When the main DAC takes the coarse code, an auxiliary capacitor DAC,
set per coarse code from a host-written table, takes the charge that makes the total drawn from the
reservoir the same for every code. The reservoir therefore reaches one voltage after the coarse
code is applied, and the reference pin sees a constant average current. The technique follows
"A 16nm 69dB SNDR 300MSps ADC with Capacitive Reference Stabilization" (Martens, Hershberg and
Craninckx), section "Capacitive reference stabilization".

```
 vinp ─► bootstrap_switch P ─ gate_p, top_p ─► cdac_side P ──┐
 vinn ─► bootstrap_switch N ─ gate_n, top_n ─► cdac_side N ──┼─ top_p, top_n ─► strongarm ─► cmp_p, cmp_n ─┐
          vin, gate ─► coarse_quantizer (own DAC, range caps, StrongARM) ─► ccmp_p, ccmp_n ──────────────┤
 vref ─► reservoir (16 pF, PMOS recharge) ─ vres ─► main, aux and coarse DACs                sar_ctrl ◄─┘
            ▲ rechg          ▲ track, seg, fine, aux, cclk, csw, clk_cmp ◄─ sar_ctrl ─► dout[9:0], valid
                                                                     host table port ─┘
```

One conversion takes 20 cycles of the 200 MHz clock: 6 cycles of track and recharge, four coarse
decisions on the coarse quantizer, the apply step (thermometer segments and the aux entry in one
step), eight fine decisions with redundant 32-unit and 4-unit steps, and the output cycle, where a
signed per-code fine-gain entry corrects the expansion of the fine weights before rounding to
10 bits.

## Results

The converter's figures come from the transistor-level converter with the drawn side of the main
DAC extracted (capacitance only) and the other cells on their schematic netlists with estimated
wire loads. The model's figures come from the real-number model on parameters that block
simulations of the same netlists at the same corner give. Each figure names the run that made it
and its source.

| figure | limit | typ | slow | fast | source | run |
|---|---|---|---|---|---|---|
| reservoir spread after apply, trimmed | at most 0.5 mV | 0.302 mV | 0.183 mV | 0.175 mV | extracted side | `convert` |
| reservoir spread after apply, tables cleared | printed beside it | 25.09 mV | 24.77 mV | 25.44 mV | extracted side | `convert` |
| code error on 16 DC levels after gain and offset removal | at most 1.5 LSB | 0.823 LSB | 0.504 LSB | 0.798 LSB | extracted side | `convert` |
| levels converted in order and within 4 LSB | 16 of 16 | 16 | 16 | 16 | extracted side | `convert` |
| levels whose first coarse decision turns the held output over, each after a conversion whose last went the other way | 16 of 16 (own row) | 16 | 16 | 16 | extracted side | `convert` |
| span of the 10-bit code | at least 1.85 Vpp (own row), levels at ±903.5 mV | 1.911 Vpp | 1.925 Vpp | 1.889 Vpp | extracted side | `convert` |
| analog and reference power | at most 300 µW at typ | 39.4 µW | 33.8 µW | 47.5 µW | extracted side | `convert` |
| model against transistors, DC code errors, both on the converter's trimmed tables | at most 0.5 LSB rms | 0.462 LSB | 0.334 LSB | 0.449 LSB | model and extracted side | `convert` |
| residue before the final comparison | at most 1.25 LSB (own row) | 1.320 LSB | 1.299 LSB | 0.636 LSB | extracted side | `convert`, open at typ and slow |
| reservoir drop for aux bit 0, both sides | at most 0.8 mV (own row) | 0.554 mV | 0.523 mV | 0.593 mV | extracted side | `step_cost` |
| reservoir drop for fine bit 0, one side | at most 0.5 mV (own row) | 0.352 mV | 0.330 mV | 0.380 mV | extracted side | `step_cost` |
| SNDR, 1.8 Vpp sine at 2007/4096 of fs | at least 56 dB | 57.85 dB | 57.78 dB | 57.23 dB | model with the fine drivers' charge | `model` |
| SFDR, the same sine | at least 68 dB | 71.46 dB | 70.80 dB | 70.41 dB | model with the fine drivers' charge | `model` |
| SFDR gain of the stabilization | at least 12 dB (stretch) | 29.28 dB | 28.66 dB | 28.05 dB | model | `model` |
| static linearity of the model, code-density ramp: DNL, INL about the endpoint line, missing codes | printed (no row) | −1.000 to 1.293 LSB, −1.183 to 1.139 LSB, 10 |  |  | model | `model` |
| largest terminal pair in the bootstrap switch, margin to the supply | at least 0 (own row) | −28.5 mV | −42.1 mV | −20.1 mV | schematic | `switch_stress`, open |
| reservoir recharge time constant | at most 6 ns (own row) | 3.99 ns | 4.79 ns | 3.23 ns | schematic | `reservoir_recharge` |
| conversions from a cold start until ready | at most 4 | 2 | 2 | 1 | extracted side | `startup` |
| major-transition DNL, worst of 20 mismatch seeds | at most 0.7 LSB | 0.389 LSB |  |  | extracted side with the kit's mismatch | `dac_dnl` |
| major-transition DNL of the drawn side, no mismatch | at most 0.7 LSB | 0.188 LSB | 0.172 LSB | 0.204 LSB | extracted side alone | `side_dnl` |
| DRC errors and LVS of the drawn side | zero, match | 0, match |  |  | layout | `cdac_side.toml` |
| failed checks of the logic bench around the model | 0 | 0 of 1,047 |  |  | RTL and model | `logic` |
| unknown output bits after reset in Icarus | 0 | 0 |  |  | RTL | `logic` |
| worst setup slack of the routed logic, slow and fast Liberty, 5 % derate | at least 0 | 0.039 ns |  |  | routed | `flow` |
| worst hold slack of the routed logic, the same | at least 0 | 0.097 ns |  |  | routed | `flow` |
| routing violations of the logic | 0 | 0 |  |  | routed | `flow` |
| logic power at 200 MHz, typical Liberty | printed apart (stretch) | 11.4 mW |  |  | routed | `flow` |

Every figure comes from the whole `.ci/run` on a clean clone of commit 3cfb5d9 (`doc/runs.md`, run
times), which ended SIGNOFF OPEN for `signoff/adc.toml`, with every failed item in
`signoff/pending`, and SIGNOFF PASS for `signoff/cdac_side.toml`. The converter benches delay the
logic's outputs by the routed controller's port delays at the matching Liberty corner, and the
comparators' decisions into the logic by its capture delays (`flow/port_delays.txt`). Each of the
16 levels follows a conversion whose last coarse decision went the other way, so its first coarse
decision must turn the coarse comparator's held output over. The reservoir row stands on the
extracted side of the main DAC, as the specification asks. The model takes from the reservoir, at
every fine raise, the charge that the output stage and the plate's wiring take, and trims its own
tables. For its agreement with the transistors it converts the 16 levels on the converter's own
tables. Open rows stand in `signoff/pending` with their reasons, and each missed limit has its
attempts in `doc/attempts/`. `doc/datasheet.md` gives the same figures with the pins, the table
port and the frame, and `doc/runs.md` the per-level tables, the run times, the crossed corners, the
mismatch runs and the drawn side's runs.

## Commands

| command | what it does |
|---|---|
| `make typ` | trims the tables and converts the 16 DC levels on transistors at the typical corner, then prints each level's code and `vres` after apply and at the end of the conversion |
| `make test` | builds the netlists, the co-simulation library and the drawn side from source, runs the unit tests of the measurement code and then `signoff run` on `signoff/adc.toml` and `signoff/cdac_side.toml` at once |
| `make budget` | prints the error budget at each corner from the unit counts and wire loads in the netlists |
| `make corners` | the converter at the slow and fast corners |
| `make -j4 mc` | at typ with fixed-seed mismatch: the DAC bench, the main comparator's offset and the coarse thresholds with the coarse comparator in the loop on 20 seeds, and the converter on two seeds, each trimmed on its own seed |
| `make core` | draws one side of the main DAC with its aux array and drivers in Magic (`build/layout/cdac_side.gds`) |
| `make extract` | extracts the drawn side and simulates its weights from the extracted netlist (`side_dnl`) |
| `make characterise CORNER=...` | the model's block characterisation at one corner, written to `build/model/CORNER/params.txt` |
| `make blocks CORNER=...` | the block benches of the switch, the coarse quantizer, the reservoir and the comparator at one corner |
| `make -j2 crossed` | each block's shortest bench at six crossings of the supply, temperature and passives ranges |
| `make crossed-converter` | the whole converter at ss, 1.08 V and 85 C |
| `make datasheet` | writes `doc/datasheet.md`, `doc/reservoir.png` and `doc/linearity.png` (the model's DNL and INL at typ) from the last `signoff run` of both configurations in `build/signoff` |
| `make model` | the model bench at typ on `build/model/typ/params.txt` (or the file that `MODEL_PARAMS` names): the model's own tables, then SNDR and SFDR of a 1.8 Vpp sine, and `doc/spectrum.png` |
| `make logic` | the self-checking logic bench of `sar_ctrl` around the model, then the reset test |
| `make reltol` | the typical converter, then its final pass again at half the reltol with the same tables, for the accuracy of the spread |
| `make flow` | takes `rtl/sar_ctrl.sv` through the stock sg13g2_stdcell flow to detailed routing (`build/flow`), then prints the worst setup and hold slack at the slow and fast Liberty corners, the routing violations, the logic power at 200 MHz and the routed port and capture delays, which must match `flow/port_delays.txt` |
| `make port-delays` | the same run, which writes to `flow/port_delays.txt` the routed delays at the typ, slow and fast Liberty from the clock pin to each group of outputs into the analog blocks, and from each comparator input to its registers' setup less their clock latency, which the converter deck applies |

## Netlists

The cells are xschem schematics, netlisted by the build. Transistors are the kit's sg13_lv
subcircuits, which derive drain and source junction areas and perimeters from w and ng when the
netlist leaves them at zero, so every device carries the kit's pre-layout junction estimate. The
nets that matter (top plates, bottom plates, `vres`, the boosted gates and the comparator nodes)
carry estimated wire loads as the kit's `cparasitic`. Those of `cdac_side` are kept apart in
`spice/cdac_side_wires.spice`, because its schematic is also the reference for the drawn side's
LVS. The build inserts them into `build/sim/cdac_side.spice`, which `make budget`, `make
characterise` and `make crossed` use. `signoff/adc.toml` gives `cdac_side` its layout, so every
converter bench (`convert`, `startup`, `step_cost`, `dac_dnl` and the model's characterisation)
simulates the drawn side's capacitance-only extraction in place of that netlist. Its 675 unit
capacitors are extracted as the kit's cap_cmim, so `dac_dnl` draws its 20 mismatch seeds on the
extracted side with the kit's mismatch. Matched capacitors are separate 1.155 µm cap_cmim
instances.

The drawn side (`layout/cdac_side.tcl`) places its 548 main units in a point-mirrored
common-centroid block of 38 columns by 16 rows, where each half of a segment fills one column and
the small fine groups stack from the bottom row of their columns, mirrored in x alone,
inside a ring of dummy units, and its 127 aux units left of the ring beside their own drivers: each
aux bit's units sit on one metal5 sheet straight above its driver, their top plates on vss. The top
plate runs on TopMetal1 over the main bottom plates only, and the main drivers sit in a row below
the bus lines, each under its own columns. The slices of fine 4r, 4, 2 and 1 sit in a short row of
their own between the bus lines and the ring, and the driver of fine 8 rises straight from the
driver row, so none of these five bits has a line in the bus block. Each lands on a short line under
or just above the ring row, and the spares' vss tracks end on the ring row. Every output stage has
its bit's size, and `vres` has its own strap. `doc/cdac_side.png` shows it. `signoff run
signoff/cdac_side.toml` on commit 2cbfca6 ended SIGNOFF PASS: no DRC error in the kit's KLayout
deck, an LVS match, `side_dnl` at 0.181, 0.167 and 0.197 LSB (typ, slow, fast) and the planted fault
caught, on 20,113 µm². Its extraction (`signoff extract signoff/cdac_side.toml cdac_side`, same
commit) gives `top` 49.5 fF to the rails and 115 fF to the bottom plates, `vres` 32.3 fF, 30.3 to
48.2 fF on a segment's bottom plate, 3.2 to 32.4 fF on a fine one and 1.9 to 22.6 fF on an aux one,
at most 0.67 fF between two aux nets and 0.63 fF between two fine nets. On that extracted side,
`signoff sim signoff/adc.toml step_cost` (same commit) gives a reservoir drop of 0.351, 0.329 and
0.379 mV for fine bit 0 raised on one side and 0.553, 0.523 and 0.592 mV for aux bit 0 raised on
both sides (typ, slow, fast), against rows of 0.5 and 0.8 mV (Recorded runs, Drawn side).

## Tools

The project needs `signoff`, the sign-off command of this workplace, which judges the benches
against the locked limits in `signoff/adc.limits.toml`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of limits not met yet and parts not built yet. The flow also needs
ngspice 45 with XSPICE `d_cosim` and its `vlnggen` script, Verilator, xschem, Magic, Netgen,
KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Tcl with tcllib, GNU make and `flock` (util-linux). The logic also
needs Icarus Verilog, Yosys with its built-in slang front end, and OpenROAD with its flow under
`$FLOW_HOME`. `make model` and `make datasheet` plot with gnuplot (Debian's `gnuplot-nox`), which no check needs.
`.ci/run` installs the distribution packages and
checks that the rest is present.

## Layout of the project

| folder | holds |
|---|---|
| `xschem/` | the five leaf cells and their symbols |
| `spice/` | `adc_top.spice`, the converter above the leaves, and the side's estimated wire loads |
| `layout/` | the Magic script of the drawn side and its picture script |
| `rtl/` | `sar_ctrl.sv` and its co-simulation wrapper |
| `model/` | the real-number model, its testbenches in Verilator, and the scripts that build, trim and run it (`doc/model.md`) |
| `flow/` | the stock-flow script of `sar_ctrl`, its configuration, constraints and activity testbench, and the routed port delays |
| `benches/` | the converter, DAC and start-up benches, and block benches under `blocks/` |
| `tools/` | the trim, the measurement code, the DNL calculation and the budget |
| `model/` | the block characterisation of the model and its decks |
| `signoff/` | `adc.toml`, `cdac_side.toml`, the copied limits and `pending` |
| `doc/` | the design review, design notes and recorded runs |
| `tests/` | unit tests of the tools, their cases, the reset test of the logic, and planted faults |
