Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. Each finding below had a failing case with numbers. The fix went into the plan, and
the last column names the bench, target or run that shows it. A second set of cases (R16, R17) was
found later by reading the plan against the specification, and a third (R18 to R24) by reading the
first converter's netlists, benches and per-conversion records. A fourth set (R25, R26, R28) came
from a short deck of two sides on isolated reservoirs, each bit raised in turn. All are kept in the
same table.
Status "open" means that the covering run does not exist yet or misses, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 10 27 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The mean charge of the fine search lowers ``vres`` by about 3.7 mV between the first and
       the last fine decision (2 LSB in the end bins). With only the 32-unit step redundant, inputs
       near an end bin's centre saturate and lose codes.
     - blocks code_error, sndr
     - A second redundant step (4r) after the 8 step, eight fine decisions, track of 30 ns.
     - ``convert``: levels 6 to 18 LSB off their bin centres and the outer ones 13 LSB beyond
       theirs at full scale, ``code_error_lsb`` 0.51 to 1.05 LSB at the three corners
       (``doc/runs.md``). The model's SNDR and the logic bench case are open.
   * - R2
     - The decision-dependent fine charge expands the fine weights by
       g = D_c²/(2·C_T·C_R), up to about 2.75 % at the end codes, a sawtooth of 0.8 LSB per bin.
     - blocks sndr, sfdr
     - Signed 6-bit fine-gain entries (gain e/256) fitted by the trim from the same charge curve.
     - ``tools/trim_table.tcl`` fits the entries; ``make budget`` gives the SNDR from the charge
       equations with the correction. The model's SNDR and SFDR are open.
   * - R3
     - The coarse quantizer sampled unattenuated onto small plates with about a third of parasitics,
       so its outer thresholds landed at two thirds of their place.
     - blocks code_error, function
     - The coarse DAC has its own bottom-plate-sampled range capacitors and units several squares
       large.
     - ``make budget`` prints the coarse-to-main threshold error per corner (−4.5 to −6.7 LSB);
       ``convert`` converts levels in bins 0 and 15 at every corner.
   * - R4
     - Coarse decisions are taken at ``vres`` before apply (about 0.90 V) and the main coarse levels
       act at ``vres`` after apply (about 0.87 V), 16 LSB apart at the outer thresholds.
     - erodes margin
     - Coarse thresholds designed against ``vres`` after apply.
     - As R3.
   * - R5
     - A span of 1024·C_u·V/(C_s + C_p) is 1.788 Vpp at the fast corner, so the 1.8 Vpp test sine
       clips.
     - blocks sndr, sfdr
     - Range capacitors per side (three segments and the 16-unit fine capacitor, whose bottom
       plates sample nothing) set the span to 1.85 to 1.9 Vpp.
     - ``convert`` prints ``span_vpp`` (1.856 to 1.864 Vpp); ``make budget`` prints the span per
       corner.
   * - R6
     - ``vres`` read at the end of the conversion moves by 44 to 88 µV per LSB of fine code, so the
       spread depends on where each level sits in its bin.
     - blocks vres_spread
     - ``vres`` is read at the end of the apply step, in the bench and in the trim.
     - ``convert`` ``vres_spread_mv``; the end-of-conversion value is printed beside it by
       ``make typ``.
   * - R7
     - A table solved on the bare core over-corrects the end codes by about 10 aux units, because
       the comparator, switches and coarse quantizer also load ``top`` and ``vres``.
     - blocks vres_spread
     - The trim simulates every block on ``top`` and ``vres`` (see R20 for its model).
     - ``convert`` (whole converter, trimmed): 0.09 to 0.12 mV at the three corners.
   * - R8
     - The default reltol of 1e-3 allows 0.87 mV on ``vres``, more than the 0.5 mV row.
     - blocks vres_spread
     - Trim and spread runs use a reltol for which halving it, with the same tables, moves the
       spread by less than 0.05 mV.
     - ``make reltol``: reltol 1e-3 and 5e-4 gave 0.4393 and 0.4479 mV at typ, 0.0086 mV apart
       (``doc/runs.md``).
   * - R9
     - With binary 256/128/64/32 weights a coarse decision inside a code pairs two configurations
       that differ in 1,024 units (σ 0.28 LSB), a 29 % chance that one of 20 seeds fails.
     - blocks dnl_major
     - The coarse part is 15 thermometer segments of 32 units, so a boundary moves one segment.
     - ``dac_dnl`` on 20 seeds: 0.286 LSB at worst.
   * - R10
     - A DAC bench with the reservoir isolated measures droop (−2.6 LSB on every seed), and with
       the table applied the fine-gain sawtooth.
     - blocks dnl_major
     - ``dac_dnl`` holds ``vres`` on ``vref`` through the recharge switch, clears the tables and
       judges capacitor matching only.
     - ``dac_dnl``.
   * - R11
     - Levels at bin centres move by at most 0.05 LSB when the table or the model is wholly wrong.
     - erodes coverage
     - Levels off their bin centres, none on a threshold.
     - ``convert`` levels (inner offsets ±6 to ±18 LSB plus 0.3 LSB, outer levels at
       ±(900 mV + 2 LSB), R22).
   * - R12
     - Integer codes with seeded model noise flip with p ≈ 0.16, which can fail the agreement row by
       chance.
     - blocks model_agreement
     - The agreement run has model noise off. It compares the output codes' DC errors after gain
       and offset removal, not the fractional codes (R18).
     - Open with the model.
   * - R13
     - The reservoir residual goes as D_c², so its spur lands on HD3 with the switch's, and in phase
       the two reach −67.4 dBc.
     - erodes margin
     - HD3 budgeted as one bin with its phase: switch −79 dBc, reservoir residual −77 dBc.
     - Open: the model's SFDR with an ideal switch and with an ideal reservoir.
   * - R14
     - MIM.a and MIM.f make the smallest legal unit a 1.155 µm square (2.18 fF, σ 0.9 %), and at the
       comparator 1 LSB is about 1.52 mV.
     - minor
     - The unit is the 1.155 µm square; the comparator is specified at the top plate.
     - ``cdac_side`` units; ``make budget``; zero DRC errors on the drawn side
       (``signoff run signoff/cdac_side.toml``).
   * - R15
     - A charge-equation model gave 56.4 dB where the root sum of squares gave 57.7 to 58.7 dB.
     - erodes margin
     - ``make budget`` runs the charge equations as well as the sum; the model's SNDR at every
       corner is the judge.
     - ``make budget``; the model's SNDR is open.
   * - R16
     - The main comparator works at 0.86 to 0.92 V common mode in the fine search, not 0.53 V. Its
       noise there, which the model will take from a block bench, could be 1.5 times larger and cost
       about 1 dB of SNDR.
     - erodes margin
     - ``strongarm`` has an NMOS input pair designed and checked at 0.9 V common mode. The model's
       characterisation must measure noise, offset and decision time at 0.86 to 0.92 V.
     - ``benches/blocks/strongarm.sp``; the characterisation is open.
   * - R17
     - No run covers the loop from a ``clk_cmp`` edge through the comparator, its latch and the
       logic's input to the capture edge (2.5 ns). With port delays left free the slack rows pass
       while a stale bit is captured at the slow corner.
     - blocks function
     - ``clk_cmp`` and ``cclk`` become generated clocks in the flow's constraints, with the
       comparator delay on their returning inputs and maximum delays on the DAC outputs; the routed
       port delays go into the converter bench.
     - Open with the flow.
   * - R18
     - The main comparator decided against its top plates by up to +4.45 mV (code 0) and −6.22 mV
       (code 15) just before the final comparison, about 3 to 4 top-plate LSB and following the
       coarse code. Its kickback pulls both top plates down by about 21 mV, and the bottom plates
       behind them follow through PMOS drivers to ``vres`` that were about twice as resistive as
       the NMOS drivers to ground.
     - blocks sndr, sfdr; misleads the model
     - The ``vres`` and ground drivers were brought to one on resistance (2.5 µm, then 5 µm PMOS
       against 1 µm NMOS). ``convert`` prints ``final_residue_lsb``, held at 1.25 LSB by the
       project's row ``final_residue``. The model is compared on output codes.
     - Open: ``final_residue`` gives 2.18, 1.43 and 1.31 LSB at typ, slow and fast
       (``doc/attempts/final_residue.md``). The strongarm block bench has the loaded case
       (``threshold_code0_mv``, ``threshold_code15_mv``).
   * - R19
     - The bootstrap switch put 1.38 V across a device at typ and 1.51 V on XM5 at fast, from the
       turn-on order of XM6, XM8 and XM9, and 1.74 V across the discharge cascode that no check
       counted.
     - reliability
     - The kick runs on ``track`` while the bottom plate is held, the bottom-plate reset follows
       ``stack``, the pass gate follows the bottom plate and the gate discharge has two cascodes.
       ``switch_stress`` judges every terminal pair of every device against the corner's supply.
     - Open: 20 to 42 mV over the supply for about 30 ps on the input inverter's output, and 12 to
       15 mV held for over 100 ps across XM6 during the kick (``doc/attempts/switch_stress.md``).
   * - R20
     - The trim charged every set aux bit one common overhead while the bit loads run from 0.6 to
       6.9 fF, and predicted 0.215 mV where the typical spread was 0.439 mV.
     - erodes margin
     - A probe pass, run beside the cleared pass, offsets the entries within each mirror pair so
       that every bit toggles. The trim fits a cost per bit and the raised segments' load on the
       reservoir from it and solves the table from the charge equation, so one final pass follows
       and each corner runs three passes.
     - ``convert`` at three corners: spread 0.12, 0.12 and 0.09 mV, predicted within 0.019 to
       0.025 mV (schematic). The extracted core is open (``core_in_converter``).
   * - R21
     - CI took 46 minutes 27 seconds on 8 cores and 200 CPU-minutes, which a 2-core machine
       could not fit in 120 minutes once the core and the model are added.
     - blocks landing
     - Three converter passes per corner; ``startup`` and ``dac_dnl`` at the converter's reltol of
       1e-3; the reservoir fault on a 2 s recharge bench in place of the start-up bench.
     - Clean-clone ``.ci/run`` of commit 021512a: 149.4 CPU-minutes (at most 150) and 30 min
       58 s on 8 cores, 58 s over the 30 minutes (``doc/runs.md``).
   * - R22
     - The outer levels sat at ±843 mV, so the 1.8 Vpp full scale was never converted on
       transistors.
     - blocks sndr
     - The outer levels are at ±(900 mV + 2 LSB), so a span below full scale fails
       ``code_error`` or ``levels_converted``.
     - ``convert``: all 16 levels at every corner, spans 1.822 to 1.833 Vpp
       (``tests/tools/deck_test.tcl`` checks the levels).
   * - R23
     - ``ready_conversions`` looked at ``vres`` alone, so a switch that never boosts or a logic
       that never converts would pass.
     - erodes coverage
     - A conversion is ready when ``vres`` is within 0.5 mV and the code within 2 LSB of their
       last values, and that last code lies within 8 LSB of the level's own.
     - ``startup``.
   * - R24
     - The level sources printed their times with four digits, so from the tenth conversion each
       input step had no edge (16 "non-increasing PWL time points" warnings a pass).
     - minor
     - Times are printed with seven digits.
     - ``tests/tools/deck_test.tcl`` (rising time points past 1 µs, 100 ps edge).
   * - R25
     - Every bottom plate had a 5 µm PMOS and 1 µm NMOS output stage. Each switch took 0.63 to
       0.74 mV from its side's reservoir beyond its capacitor's charge, whatever the bit, so on the
       drawn side the smallest aux step cost 3.1 mV, the trim chose a common drop 17.6 mV deeper and
       the span fell to 1.761 Vpp.
     - blocks drawn core
     - Output stages sized to their bits (segments, 32r and 8 keep 5/1 µm against the kickback),
       the aux capacitors beside their own drivers, and a fourth bottom-plate-sampled range segment,
       with the coarse quantizer's weight 1 sampled by its bottom plate to follow the span.
     - ``step_cost`` rows (aux bit 0 at most 0.8 mV, fine bit 0 at most 0.5 mV) and the ``span``
       row (at least 1.85 Vpp) at every corner on the extracted side.
   * - R26
     - The fine steps paid the same overhead. At the end codes the two sides differ by about 480
       units, so each sag moved the top-plate difference by about 0.35 LSB in one direction after
       the last redundant step, which gave the final residue's sign and size, and the model left
       that charge out.
     - erodes margin
     - Small stages on the last fine bits, their slices next to the array (wiring of 4r and 4 from
       19.7 and 18.0 to 12.0 and 10.8 fF), and the characterisation measures each fine bit's driver
       charge, which the model takes from the reservoir at every raise.
     - ``final_residue`` and ``model_agreement`` at every corner on the extracted side; both stand
       in ``signoff/pending`` where missed (``doc/attempts/``).
   * - R28
     - The datasheet marked the reservoir row met with source "schematic", where the row asks for
       the extracted core.
     - erodes coverage
     - ``adc.toml`` gives ``cdac_side`` its layout, so ``convert``, ``startup``, ``dac_dnl`` and
       ``step_cost`` simulate the extracted side, and the datasheet takes each figure's source from
       the netlist that the run simulated.
     - ``make datasheet`` on the clean-clone CI run (``doc/runs.md``, run times).
   * - R30
     - At slow the first coarse decision reached the routed registers after their edge whenever it
       turned the held output over.
     - blocks code_error
     - Range step through a clock gate, two more coarse range plates a side.
     - ``convert``, ``coarse_flips`` row.
