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

The converter's figures come from the transistor-level converter on the cells' schematic netlists,
with estimated wire loads; the side of the main DAC is also drawn and judged on its own extracted
layout. Each figure names the run that made it and its source.

| figure | limit | typ | slow | fast | source | run |
|---|---|---|---|---|---|---|
| reservoir spread after apply, trimmed | at most 0.5 mV | 0.123 mV | 0.120 mV | 0.087 mV | schematic | `convert` |
| reservoir spread after apply, tables cleared | printed beside it | 22.17 mV | 22.11 mV | 22.23 mV | schematic | `convert` |
| code error on 16 DC levels after gain and offset removal | at most 1.5 LSB | 1.05 LSB | 0.84 LSB | 0.51 LSB | schematic | `convert` |
| levels converted in order and within 4 LSB | 16 of 16 | 16 | 16 | 16 | schematic | `convert` |
| span of the 10-bit code | 1.8 Vpp converted (levels at ±903.5 mV) | 1.832 Vpp | 1.833 Vpp | 1.822 Vpp | schematic | `convert` |
| analog and reference power | at most 300 µW at typ | 36.2 µW | 31.7 µW | 43.2 µW | schematic | `convert` |
| residue before the final comparison | at most 1.25 LSB (own row) | 2.18 LSB | 1.43 LSB | 1.31 LSB | schematic | `convert`, open |
| largest terminal pair in the bootstrap switch | at most the supply (own row) | 1.2285 V | 1.1221 V | 1.3401 V | schematic | `switch_stress`, open |
| reservoir recharge time constant | at most 6 ns (own row) | 3.99 ns | 4.79 ns | 3.23 ns | schematic | `reservoir_recharge` |
| conversions from a cold start until ready | at most 4 | 2 | 2 | 1 | schematic | `startup` |
| major-transition DNL, worst of 20 mismatch seeds | at most 0.7 LSB | 0.298 LSB | | | schematic | `dac_dnl` |
| major-transition DNL of the drawn side, no mismatch | at most 0.7 LSB | 0.184 LSB | 0.171 LSB | 0.201 LSB | extracted | `side_dnl` |
| DRC errors and LVS of the drawn side | zero, match | 0, match | | | layout | `cdac_side.toml` |
| SNDR, SFDR, model agreement | | model built, not yet on characterised parameters | | | model | `model`, listed in `signoff/pending` |
| failed checks of the logic bench around the model | 0 | 0 of 698 (the reset test in Icarus is not built yet) | | | model | `logic`, listed in `signoff/pending` |
| worst setup slack of the routed logic, slow and fast Liberty, 5 % derate | at least 0 | −0.903 ns (one run) | | | routed | `flow`, open |
| worst hold slack of the routed logic, the same | at least 0 | 0.0046 ns (one run) | | | routed | `flow` |
| routing violations of the logic | 0 | 0 | | | routed | `flow` |
| logic power at 200 MHz, typical Liberty | printed apart | 11.2 mW | | | routed | `flow` |
| unknown output bits after reset in Icarus | 0 | 0 | | | RTL | `tests/logic/reset.tcl` |

The `convert` figures come from `signoff sim signoff/adc.toml convert --corner CORNER` on commit
2c71386, whose converter netlists the later commits leave unchanged, and the whole `.ci/run` on a
clean clone of commit 021512a repeated them to the last digit and gave the other figures. That run
ended SIGNOFF OPEN for `signoff/adc.toml` and SIGNOFF PASS for `signoff/cdac_side.toml`, in
30 min 58 s and 149.4 CPU-minutes on 8 cores. The specification asks for the reservoir spread on
the extracted core; it stands on the schematic here, because the first drawn side failed in the
converter, and that item is open. Open rows stand in `signoff/pending` with their reasons, and
each missed limit has its attempts in `doc/attempts/`. The logic's figures come from `signoff sim
signoff/adc.toml flow --corner typ` and `tclsh tests/logic/reset.tcl` on commit 87c2e9b. The
`flow` bench times the routed controller at the flow's own slow and fast Liberty corners in one
run, so its figures stand once for all three corners. The reset row waits for the `logic` bench,
which is to print it. `doc/runs.md` gives the per-level tables, the run times, the
crossed corners, the mismatch runs and the drawn side's first run in the converter, which failed.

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
| `make datasheet` | writes `doc/datasheet.md` and `doc/reservoir.png` from the last `signoff run` of both configurations in `build/signoff` |
| `make model` | the model bench at typ on `build/model/typ/params.txt` (or the file that `MODEL_PARAMS` names): the model's own tables, then SNDR and SFDR of a 1.8 Vpp sine, and `doc/spectrum.png` |
| `make logic` | the self-checking logic bench of `sar_ctrl` around the model, then the reset test |
| `make reltol` | the typical converter, then its final pass again at half the reltol with the same tables, for the accuracy of the spread |
| `make flow` | takes `rtl/sar_ctrl.sv` through the stock sg13g2_stdcell flow to detailed routing (`build/flow`), then prints the worst setup and hold slack at the slow and fast Liberty corners, the routing violations and the logic power at 200 MHz |

## Netlists

The cells are xschem schematics, netlisted by the build. Transistors are the kit's sg13_lv
subcircuits, which derive drain and source junction areas and perimeters from w and ng when the
netlist leaves them at zero, so every device carries the kit's pre-layout junction estimate. The
nets that matter (top plates, bottom plates, `vres`, the boosted gates and the comparator nodes)
carry estimated wire loads as the kit's `cparasitic`. Those of `cdac_side` are kept apart in
`spice/cdac_side_wires.spice`, because its schematic is also the reference for the drawn side's
LVS. The build inserts them into `build/sim/cdac_side.spice`, which the converter benches simulate.
Matched capacitors are separate 1.155 µm cap_cmim instances.

The drawn side (`layout/cdac_side.tcl`) places its 548 main units in a point-mirrored
common-centroid block of 38 columns by 16 rows, where each half of a segment fills one column, and
its 127 aux units in 14 columns on the drivers' side, all inside a ring of dummy units. The top
plate runs on TopMetal1 over the bottom plates, the drivers sit in a row below the bus lines, each
under its own columns, and `vres` has its own strap. `doc/cdac_side.png` shows it.

## Tools

The project needs `signoff`, the sign-off command of this workplace, which judges the benches
against the locked limits in `signoff/adc.limits.toml`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of limits not met yet and parts not built yet. The flow also needs
ngspice 45 with XSPICE `d_cosim` and its `vlnggen` script, Verilator, xschem, Magic, Netgen,
KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Tcl with tcllib, and GNU make. The logic also
needs Icarus Verilog, Yosys with its built-in slang front end, and OpenROAD with its flow under
`$FLOW_HOME`. `make model` plots with gnuplot (Debian's `gnuplot-nox`), which no check needs.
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
| `flow/` | the stock-flow script of `sar_ctrl`, its configuration, constraints and activity testbench |
| `benches/` | the converter, DAC and start-up benches, and block benches under `blocks/` |
| `tools/` | the trim, the measurement code, the DNL calculation and the budget |
| `model/` | the block characterisation of the model and its decks |
| `signoff/` | `adc.toml`, `cdac_side.toml`, the copied limits and `pending` |
| `doc/` | the design review, design notes and recorded runs |
| `tests/` | unit tests of the tools, their cases, the reset test of the logic, and planted faults |
