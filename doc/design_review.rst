Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner. Each finding below had a failing case with numbers. The fix went into the plan, and
the last column names the bench, target or run that shows it. A second set of cases (R16, R17) was
found later by reading the plan against the specification, and is kept in the same table. Status
"open" means that the covering run does not exist yet and the item stands in ``signoff/pending``.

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
     - ``convert``: outer levels 18 to 20 LSB off their bin centres, ``code_error_lsb`` 0.68 to
       1.01 LSB at the three corners (``doc/runs.md``). The model's SNDR and the logic bench case
       are open.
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
     - The trim simulates every block on ``top`` and ``vres``, checks with one more pass and moves
       entries by one.
     - ``convert`` (whole converter, trimmed): 0.33 to 0.44 mV at the three corners.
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
     - Outer levels about 20 LSB off their bin centres, none on a threshold.
     - ``convert`` levels (offsets ±6 to ±20 LSB plus 0.3 LSB).
   * - R12
     - Integer codes with seeded model noise flip with p ≈ 0.16, which can fail the agreement row by
       chance.
     - blocks model_agreement
     - The agreement run has model noise off and compares fractional codes (code plus the final
       residue over one LSB).
     - ``convert`` prints each level's fractional code. The model side is open.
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
     - ``cdac_side`` units; ``make budget``. DRC of the drawn core is open.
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
