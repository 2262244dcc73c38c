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

Figures come from the transistor-level converter (schematic netlists with estimated wire loads;
the core is not drawn yet). Each names the run that made it.

| figure | limit | typ | slow | fast | run |
|---|---|---|---|---|---|
| reservoir spread after apply, trimmed | at most 0.5 mV | 0.439 mV | 0.344 mV | 0.328 mV | `convert` |
| reservoir spread after apply, tables cleared | printed beside it | 22.68 mV | 22.59 mV | 22.83 mV | `convert` |
| code error on 16 DC levels after gain and offset removal | at most 1.5 LSB | 1.01 LSB | 0.68 LSB | 0.99 LSB | `convert` |
| levels converted in order and within 4 LSB | 16 of 16 | 16 | 16 | 16 | `convert` |
| span of the 10-bit code | 1.85 to 1.9 Vpp (design) | 1.856 Vpp | 1.857 Vpp | 1.864 Vpp | `convert` |
| analog and reference power | at most 300 µW at typ | 27.9 µW | 24.0 µW | 33.7 µW | `convert` |
| conversions from a cold start until ready | at most 4 | 1 | 2 | 1 | `startup` |
| major-transition DNL, worst of 20 mismatch seeds | at most 0.7 LSB | 0.286 LSB | | | `dac_dnl` |
| SNDR, SFDR, model agreement, logic rows | | not built yet | | | listed in `signoff/pending` |

All of these come from one `signoff run signoff/adc.toml` on commit 0700c94 (the run that
`.ci/run` makes), with the schematic netlists of the cells; `doc/runs.md` gives the per-level
table, the run times and the other recorded runs. That run ended SIGNOFF OPEN: every item that failed
stands in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make typ` | trims the tables and converts the 16 DC levels on transistors at the typical corner, then prints each level's code and `vres` after apply and at the end of the conversion |
| `make test` | builds the netlists and the co-simulation library from source, runs the unit tests of the measurement code and then `signoff run signoff/adc.toml` |
| `make budget` | prints the error budget at each corner from the unit counts in the netlists |
| `make corners`, `make mc` | the converter at the slow and fast corners; the DAC bench on its 20 mismatch seeds and the converter on two |
| `make reltol` | the typical converter, then its final pass again at half the reltol with the same tables, for the accuracy of the spread |

## Netlists

The cells are xschem schematics, netlisted by the build. Transistors are the kit's sg13_lv
subcircuits, which derive drain and source junction areas and perimeters from w and ng when the
netlist leaves them at zero, so every device carries the kit's pre-layout junction estimate. The
nets that matter (top plates, bottom plates, `vres`, the boosted gates and the comparator nodes)
carry estimated wire loads as the kit's `cparasitic`. Matched capacitors are separate 1.155 µm
cap_cmim instances.

## Tools

The project needs `signoff`, the sign-off command of this workplace, which judges the benches
against the locked limits in `signoff/adc.limits.toml`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, the list of limits not met yet and parts not built yet. The flow also needs
ngspice 45 with XSPICE `d_cosim` and its `vlnggen` script, Verilator, xschem, the IHP SG13G2 PDK
under `$PDK_ROOT`, Tcl with tcllib, and GNU make. `.ci/run` installs the distribution packages and
checks that the rest is present.

## Layout of the project

| folder | holds |
|---|---|
| `xschem/` | the five leaf cells and their symbols |
| `spice/` | `adc_top.spice`, the converter above the leaves |
| `rtl/` | `sar_ctrl.sv` and its co-simulation wrapper |
| `benches/` | the converter, DAC and start-up benches, and block benches under `blocks/` |
| `tools/` | the trim, the measurement code, the DNL calculation and the budget |
| `signoff/` | `adc.toml`, the copied limits and `pending` |
| `doc/` | the design review, design notes and recorded runs |
| `tests/` | unit tests of the tools, their cases, and planted faults |
