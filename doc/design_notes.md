# Design notes

Each entry is a failure met while building the converter, with its cause and the fix.

## Circuits

**Boost capacitor emptied at turn-off (bootstrap_switch).** The gate of the PMOS that passes the
boosted plate to `gate` was pulled up through a device gated from `gate` itself, so it floated at the
track edge and was coupled down to −0.37 V. The PMOS stayed on, the boost capacitor discharged and
turn-off took 3.9 ns. A PMOS from `vdda` gated by the track signal now pulls that gate up at the
edge, and turn-off takes 0.3 to 0.5 ns.

**Bottom plate below ground at turn-on (bootstrap_switch).** The bottom-plate reset released before
the kick, so charging the gate dragged the floating capacitor down to −0.46 V. A 1 µm tie NMOS on
the delayed track signal then connected `vin` to the bottom plate at the kick (−0.23 V at worst),
until the turn-on order was changed.

**Gate-source stress at the fast corner (bootstrap_switch).** With a 2 µm tie device the bottom
plate rose at high input before the gate did, and the recharge PMOS saw 1.58 V. A 1 µm tie and a
2 µm kick gave 1.51 V, which was still above the supply (see the overstress at turn-on below).

**On-resistance at the slow corner (bootstrap_switch).** A 20 µm square boost capacitor left 109 Ω
at the slow corner. A 24 µm square gives 74 Ω.

**Overstress at turn-on (bootstrap_switch).** The tie device and the kick were on the same delayed
track signal, one stage after the bottom-plate reset released. The tie lifted the bottom plate to
`vin` while `gate` was still low, so `boost_top` reached `vin` + `vdda` with XM5's gate at 0 V
(1.51 V at fast), and the released bottom plate was dragged to −0.23 V, which put 1.38 V on XM8,
XM10 and XM11 at typ. The kick (XM11, with XM10 as its pull-up) now runs on `track` itself, and the
bottom-plate reset (XM6) is driven from `stack` through the inverter XM3 and XM4, so it holds the
bottom plate at ground until the gate is up and releases it afterwards. XM7 then lifts the bottom
plate, the tie is gone, and XM5 never sees more than the supply.

**Kick current through the bottom plate (bootstrap_switch).** With the bottom plate held during the
kick, a 4 µm XM9 charged the gate load in about 50 ps and the current through XM6 still pulled the
bottom plate to −0.15 V. XM9 is 1 µm and XM11 0.3 µm, which spreads the kick over about 1 ns, and
XM6 is 8 µm. The dip is 15 mV at fast.

**Pass gate stuck below the input (bootstrap_switch).** XM11, gated from `track`, passes the bottom
plate to `pass_gate` only up to about 0.8 V, so at high inputs XM9 saw `boost_top` less 0.8 V. XM8,
gated from `gate`, now ties `pass_gate` to the bottom plate over the whole range.

**Cascode overstress at turn-off (bootstrap_switch).** The discharge cascode XM12, gated from
`vdda`, only conducts once its source is below `vdda` less a threshold, so at the track edge it had
`gate` (2.08 V at typ) on its drain and 0.2 to 0.3 V on its source: 1.74 V drain to source at typ.
Holding its source at `vdda` while tracking does not help, because the source must fall before it
conducts. XM12 now has its gate on `boost_top`, so it works as a follower of `gate`, and a second
cascode XM15 on `vdda` takes the rest, with XM16 holding `stack` at `vdda` while tracking. With a
4 µm XM15 the crossing at ff, 85 C and 1.08 V still put 1.145 V across it, because its overdrive
at the start of the discharge adds to the input. At 8 µm it stays within the supply there.

**Edge bumps above the supply (bootstrap_switch).** At the 100 ps track edge the gate-drain
capacitance of the inverters lifts their outputs above `vdda` or below ground before the other
device takes over. On `stack` this was 85 mV at typ and 130 mV at slow; the 38 fF capacitor C4
removes it, and C5 (20 fF on `track_n`) and C6 (10 fF from `pass_gate` to the bottom plate) reduce
the others. The bump on `track_n` from the track edge itself is still 20 to 42 mV above the supply,
which leaves the `switch_stress` row open.

**Hysteresis in the main comparator (strongarm).** With the set-reset gates directly on the latch
nodes, the load on those nodes changed with the held state, and two 0.15 mV decisions failed at the
slow corner after a large opposite one. Buffer inverters between the latch nodes and a NOR latch
removed it.

**Slow, noisy first comparator (strongarm).** An 8 µm tail with a 4 µm pair discharged the
integrating nodes in about 100 ps and left the latch near threshold: 1.39 ns at the slow corner and
0.9 to 1.9 mV of noise. A 1.5 µm tail with a 20 µm pair and a stronger latch gives 1.30 ns and
0.27 mV at the worst corner.

**Comparator noise at low supply (strongarm).** At ff, 1.08 V and 85 C the .noise estimate gave 435
µV rms against the 300 µV target (`make crossed`, commit 377ec85). With the latch nodes at the
supply, the 4 µm latch NMOS needed 0.66 to 0.76 V of gate drive for the tail current, which left the
input pair 75 to 85 mV of drain to source at 1.08 V, deep in triode. Latch NMOS of 8 µm keep the
pair saturated (257 µV at that crossing), and latch PMOS of 6 µm keep the slow decision at 1.3 ns.
The wider latch then took longer to reset through its 0.5 µm PMOS. On floating 1.25 pF plates the
difference still moved by 0.1 to 0.3 mV 0.5 ns after the strobe fell, close to where the converter
bench reads the plates before the last fine raise, and the measured last step fell to 0.5 mV at
fast. With reset PMOS of 1.5 µm the difference is within 40 µV 0.5 ns after the strobe falls (3 µV
at typ) and within 0.2 µV 1 ns after it. At slow the converter with the wider latch but the narrow
reset stopped at 804 ns with "timestep too small"; with the wider reset it ran at every corner. The
three changes together give at most 246 µV and 1.27 ns over the six crossings of `make crossed`
(commit ab74836).

**Coarse comparator common mode (coarse_quantizer).** At the slow corner an NMOS pair at 0.4 V
carries almost no current and a PMOS pair at 0.8 V is off. The coarse comparator has a PMOS pair,
and its range capacitors are about half of each top plate, so it works at 0.28 to 0.48 V.

**Coarse gain (coarse_quantizer).** With one dummy square the outer threshold was 9 LSB low, because
the top-plate parasitics came out near 5 fF rather than the 7 fF assumed. Two dummy squares bring
it to 0.6 LSB in the block bench.

**Span below 1.85 Vpp (cdac_side).** With three range segments the trimmed converter spanned
1.81 Vpp at the typical corner, because the reservoir sits about 43 mV below `vref` after apply
(the budget had 33 mV) and the comparator loads each top plate with about 30 fF. The levels of the
converter bench at ±0.92 V then clipped. The 16-unit fine capacitor now samples as a range
capacitor too, which takes 35 fF out of the sampled capacitance, and the outer bench levels sit
20 LSB inside their bins.

**Aux bits cost more than their weight (cdac_side).** Each aux bit that is switched takes 1.4 to
1.9 aux steps (0.35 to 0.45 mV) more from the reservoir than its capacitor alone, from the gate
charge of its driver's PMOS and the junctions on the bottom plate, so a table solved from one known
aux code left the middle codes 0.7 mV away from the others. A code's own aux step also changes by
2.7 % with the load of the raised segments on the reservoir. The trim keeps each code's step from
the known pass, fits the overhead of a set bit from its check pass and solves the entries again
before the final pass (see the attempts on the reservoir spread).

**Comparator threshold following the coarse code (cdac_side).** In the typical converter with the
tables cleared, the top-plate difference before the final comparison was +4.45 mV at coarse code 0
and −6.22 mV at code 15, and the comparator decided against it both times. Within 0.2 ns of the
`clk_cmp` edge the comparator's kickback pulls both top plates down by about 21 mV. The bottom
plates follow through their drivers: at code 0 a plate on its 1 µm PMOS to `vres` (0.87 V of gate
drive, body on `vdda`) fell by 19 mV and a plate on its NMOS to ground by 9 mV, so the top plates fell
by 26 and 17 mV and their difference moved by 8.9 mV while the latch decided (0.8 mV at code 7).
`vres` moved by 0.4 mV over the decision and the last fine step had settled 1.5 ns before it, so
neither contributed. The `vres` drivers (MPo, MPro) are now 2.5 µm, which brings their on resistance
close to that of the ground drivers.

The strongarm block bench has a loaded case for this: the comparator on two `cdac_side` cells set to
codes 0 and 15, with the reservoir isolated. Its `threshold_code0_mv` went from 9.49 to 0.45 mV at
typ, 7.34 to 0.07 mV at slow and 8.74 to −1.05 mV at fast (`make blocks`, commit 6deadcf, with the
1 µm and the 2.5 µm drivers). In the converter with the tables cleared, the residue before the final
comparison is now at most 1.02 LSB at typ (the trim's cleared pass of `signoff sim signoff/adc.toml
convert --corner typ`, commit 932c46d) and 1.24 LSB at slow, but 2.5 LSB at code 0 at fast, where one
decision at −0.5 mV went the wrong way. No single driver ratio holds over the corners, so a
comparator with less common-mode kickback is still needed. The wider drivers take more gate charge
from the reservoir (3.2 aux steps for each set aux bit at typ, up from 1.4 to 1.9), which the trim
absorbs: the same typical run gave a spread of 0.344 mV, a code error of 1.195 LSB and a span of
1.868 Vpp.

**Converter that stopped at the slow corner (cdac_side).** With the small fine and aux plates on a
1 µm and 0.5 µm output pair and the other plates on 5 µm and 1 µm, the probe pass at slow stopped
at 988 ns with "timestep too small" (`signoff sim signoff/adc.toml convert --corner slow`, commit
b2a1d4e), while typ and fast converted. The change was reverted, and one output pair serves every
plate until the cause is found.

**Output stages of one size for every bit (cdac_side).** Every bottom plate had a 5 µm PMOS and
1 µm NMOS output pair, sized for the comparator's kickback on the segments. Each switch of such a
stage takes 0.63 to 0.74 mV from the reservoir beyond its capacitor's charge (gate and junction
charge), whatever the bit, so the smallest aux step cost 1.5 mV of it on the drawn side and the
trim chose a common drop 17.6 mV deeper, and every fine raise at the end codes moved the top-plate
difference by about 0.35 LSB. The segments, 32r and 8 keep the large pair, 4r and 4 and aux 16 to
4 have 0.5/0.3 µm, aux 64 and 32 1/0.5 µm, and fine 2 and 1 and aux 2 and 1 the smallest pair.
On the schematic `step_cost` gives 0.50 mV for aux bit 0 on both sides and 0.25 mV for fine bit 0
on one side at typ (`signoff sim signoff/adc.toml step_cost --corner typ`, commit 397cf7e).

**Fine bit 0 on the drawn side (cdac_side).** With fine 2 and 1 on the 0.5/0.3 µm pair, the
extracted side gave 0.580, 0.534 and 0.638 mV for fine bit 0 at typ, slow and fast (row 0.5 mV),
because `bf[0]` carried 6.25 fF of bus line, shields and riser and 0.43 fF to its own gate line,
which falls as the plate rises. The smallest pair, the slices of fine 2 and 1 in a row of their own
next to the array and each output drain turned away from its `dp` line bring it to 0.344, 0.323
and 0.371 mV (`doc/runs.md`, drawn side).

**Coarse thresholds with a fourth range segment (coarse_quantizer).** Segment 11 became a range
segment, which raises the main DAC's span by about 7 %, so the coarse thresholds fell 36 LSB short
of the main DAC's at the outer codes in `make budget`. Larger range plates in the coarse quantizer
change nothing, because its thresholds are set by the weights against the sampled capacitance
alone. Weight 1 of each side now samples by its bottom plate like the range plates (an input
switch, and both halves of its driver held open by `range_hiz`), the dummy grew to six squares and
the range plates shrank to keep the top plate's common mode, which puts the thresholds within 2.5,
1.5 and 3.6 LSB of the main DAC's at typ, slow and fast in `make budget` (commit 5acb90c).

## Layout

**Bottom-plate loads of the first drawn array (cdac_side).** With the bus lines under the array at
0.51 µm pitch and the metal3 tracks of a column at minimum pitch, the extracted bottom plates
carried 80 to 110 fF besides their capacitors (`bs[0]` had 46 fF to `bs[1]` alone), and a segment's
plate reached 0.78 V of 0.9 V 2.8 ns after its edge at the typical corner. Bus lines at 1 µm pitch,
tracks spread over their column and a 3.8 µm column pitch bring the loads to 45 to 80 fF. The side
bench reads its weights 7.8 ns after each edge, because its row is about the static weights. The
DAC bench, which reads 2.8 ns after each edge, still gives 2.82 to 2.85 LSB on the extracted sides
(`signoff sim signoff/adc.toml dac_dnl --corner typ --samples 2 -j 1`, commit 8cff517), against
0.7 LSB allowed. With the output pair of the segment and fine drivers at twice its width in that
run's netlist (2 µm PMOS, 1 µm NMOS), the first sample gives 0.20 LSB, so the drivers must be
resized for the drawn loads. The driver rows of the layout grow from fixed edges, so such a size
changes only the table at the top of the layout script. The output pair is now 5 µm and 1 µm, and
`dac_dnl` on the extracted sides gives 0.18 to 0.36 LSB over its 20 seeds (commit 1938b69).

**Top-plate coupling that depends on where a segment sits (cdac_side).** The first placement gave
0.42 LSB of major-transition DNL on the extracted side with no mismatch. Tracks beside the plates
were open to the top-plate strips above them, and the two outer main columns, next to the aux
blocks, had no top-plate strip as a neighbour, so segment 14 coupled 0.9 fF less to the top plate
than the others. The plates now cover every track place and the outer strips of the main block
reach 0.6 µm further over their plates, which gives 0.14 LSB at the typical corner (`signoff sim
signoff/cdac_side.toml side_dnl --corner typ`, commit bff6f74). A spread of
0.3 fF remains between segments that fill one column and those that share two.

**Drawn side in the converter (cdac_side).** With the output drivers at 5 µm PMOS and 1 µm NMOS the
first drawn side passed its own configuration, but the converter on the extracted side failed at
typ (`signoff sim signoff/adc.toml convert --corner typ`, commit 1938b69 with the side's layout in
`adc.toml`): spread 7.48 mV after trim, code error 5.0 LSB, 14 of 16 levels, span 1.792 Vpp. The
bottom-plate wiring is charged from the reservoir at apply, so the reservoir ended lower and the
span shrank until the outer levels at full scale clipped, and the aux bits coupled 18 to 26 fF to
each other, so an aux bit drew more charge when its neighbour stayed low than when both rose and
the trim's cost per bit no longer added up (1.06 mV rms misfit over the probe pass, against
1.5 µV on the schematic).

**Bottom-plate tracks side by side in a column (cdac_side).** The coupling between bottom-plate
nets of the first array came from the metal3 tracks of two to seven nets running up each column,
not from the bus lines: re-extracted with the bus pitch at 2 and 3 µm it moved by less than 3 fF,
while the tracks packed at minimum pitch doubled it. The array now has 16 rows, so a segment's 16
units of a half fill one column alone, small groups share a column with a vss track between their
tracks, and a fine column never borders another fine column, because neighbouring plates couple
about 0.5 fF a unit. Coupling between aux nets fell below 0.75 fF and between fine nets below
1.1 fF (`signoff extract signoff/cdac_side.toml cdac_side`, commit 211197e), and the trim's aux
misfit to 0.026 to 0.045 mV rms.

**Aux bits that cost more than their capacitor (cdac_side).** With the aux block at both edges of
the array every aux bus line crossed its whole width, so each aux bit carried 29 to 67 fF of
wiring beside 2.2 to 140 fF of capacitor. The smallest aux step then cost about 1.7 mV of
reservoir, and the trim reached its best spread only 22 mV below the deepest cleared drop, which
took the span to 1.750 Vpp. The aux block now sits on its drivers' side alone (its plates carry no
signal charge, so it needs no centroid) and the trim takes the shallowest drop within 0.05 mV of
its best spread, but the smallest aux bit still costs 3.1 mV for both sides, half of it the charge
of its 5 µm output stage, and the span on the extracted side is 1.761 Vpp (commit 211197e). The
aux DAC needs small bits with their own small output stages, and the span needs more range
capacitance, before the converter benches can take the drawn side (doc/attempts/core_in_converter.md
has the three attempts).

## Logic and co-simulation

**Wide ports in co-simulation.** ngspice's Verilator shim handles ports of up to 32 bits, so a single
73-bit output vector did not compile. The wrapper has one input vector and three output vectors,
which Verilator keeps in declaration order, and the build stops if that order changes.

**Library name.** vlnggen takes its output name only from a `.v` source, so with SystemVerilog
sources it writes a hidden `.so`, which the build renames.

**`valid` right after reset.** The frame counter starts at 18, so the first edge looked like the end
of a conversion. A flag set at the end of the first fine search now holds `dout` and `valid`.

**Reset that never fired.** An asynchronous reset that starts low has no falling edge, and the logic
kept its initial state. The benches start `rst_n` high and pull it low for 10 ns.

**Logic power of the tables.** The routed controller takes 11.2 mW at 200 MHz on the typical
Liberty (`signoff sim signoff/adc.toml flow --corner typ`, commit 87c2e9b), about 300 times the
36 µW of the analog and reference supplies. The two table copies (416 registers) take 4.9 mW on
their own and the clock tree 4.8 mW, because every table register is clocked every cycle although
the shadow copy only changes on a host write and the active copy on one edge a frame. A clock gate
of the kit (sg13g2_lgcp_1, which the platform lists as a cell not to use, so the flow must allow
it) on each copy, enabled by `cfg_we` for the shadow copy and by cycle 3 for the active copy,
would stop their clocks in 19 of 20 cycles or more. Scaled by register count, that would remove
about 4.7 mW from the registers and most of the clock tree's share that feeds them, leaving about
2 to 3 mW. This is an estimate, not a run, and the RTL is unchanged.

**Strobe drivers (flow).** Timing repair leaves clock nets alone, so the gate that makes `cclk`
from the clock stayed at sg13g2_nor2b_1 with a 210 µm wire to an sg13g2_buf_1 at the port, and
the strobe left 1.1 ns after the falling clock edge at the slow corner (first run, placement's
parasitic estimate after the clock tree). `flow/post_cts.tcl` sizes
each strobe gate up to its x2 cell and its port buffer to sg13g2_buf_8 after the clock tree, and
the pins of the comparator loop sit on one edge beside `clk` (`flow/pins.tcl`). The strobes then
left after 0.57 ns.

**Detailed routing time (flow).** With the platform's own tracks, pin access alone found 1,037
cell patterns and global routing had not finished after 13.7 CPU-minutes. With tracks on the cells'
grid, pin access found 88 patterns, but detailed routing still took 17.7 CPU-minutes of a
27 CPU-minute run, starting from 889 violations. One site of padding either side of every cell brought
the first pass to 618 violations and detailed routing to 9.3 CPU-minutes. These were runs of
`flow/run.tcl` on the working tree before commit 9d59404, with one or two threads.

## Benches and simulation

**Bus names in XSPICE.** ngspice refuses node names with brackets in digital instance lists
("Arrays of arrays not allowed"). The bench names its bus nets `seg_p_14` and so on; the cells keep
xschem's bracketed names inside.

**Operating point of the whole converter.** With the logic in co-simulation, gmin and source
stepping both failed, which cost 30 s and left an undefined start. Every whole-converter run starts
cold (`uic`) with the supplies ramped from 0 V in 1 ns, and the first two conversions are not
measured.

**Simulation time.** A `.tran` step of 10 or 20 ps limits the largest step to that value, which made
the whole converter about eight times slower than a 0.1 ns step with a 1 ns largest step. The clock
of the logic is a digital oscillator, so no analog edge is simulated for it.

**Bench figures from `.meas` in the control block.** ngspice cannot use the results of deck-level
`.meas` lines inside `.control`, and `>` inside `let` is taken as output redirection. The block
benches measure with control-block `meas` and compare with `gt` and `lt`.

**A coarse code that no level reached (trim).** On the first mismatch seed the level placed 16 LSB
below the threshold between codes 2 and 3 was decided into code 3, so the pass with the tables
cleared held no code 2 and the trim stopped (`signoff sim signoff/adc.toml convert --corner typ
--samples 2`, commit 2c71386). The 32r step converts such a level correctly. A code that no level
reached now takes the charge curve fitted to the other codes.

**One cell in the converter's netlist.** The command bench named only `cdac_side` as its cell, and
the netlist that signoff hands to a command bench holds just the cells it names, so the first
converter run had no comparator, switches or reservoir. The bench now names all five cells.

**A shallower trim and the final residue (convert).** Taking the shallowest common drop within
0.05 mV of the trim's best spread raised the reservoir after apply by 5.7 mV at typ and the span
from 1.832 to 1.844 Vpp, but the residue before the final comparison grew from 2.18 to 3.16 LSB at
the lowest level (`signoff sim signoff/adc.toml convert --corner typ`, commit e2417c5 against
2c71386). The cause of the residue itself is unchanged (`doc/attempts/final_residue.md`); the
trim's depth moves how far the fine search's reservoir sag reaches into it. The row stays open.

**Setup at the slow Liberty (flow).** The first routed controller missed setup by 0.903 ns: the
output arithmetic was constrained to one cycle though its sources hold for two or more, and the
last coarse decision selects the aux entry and the segments through two multiplexer levels in the
half cycle after its strobe (`signoff sim signoff/adc.toml flow --corner typ`, commit 87c2e9b). The
output arithmetic now has a two-cycle exception, which the logic bench checks at every output, and
every register that a decision writes has its next value prepared for both outcomes, so that one
2:1 selection follows the decision. With the comparators' characterised decision times the row was
still missed by 0.319 ns on the coarse decisions (commit 46b8dfe) until the coarse comparator
decided sooner (`doc/attempts/setup_slack.md`).

**Selection merged behind the decision (flow).** With both outcomes prepared in the RTL, ABC still
placed an a21oi, a mux2 and an and2 after the coarse decision, because it takes every input of the
logic as arriving at once and folds the selection into the rest (the flow's synthesis by hand on
the working tree before commit d5e9950). The selection is now a module of its own with
`keep_hierarchy` (`decision_select`), which synthesis maps apart, so one mux2 follows the decision
gate. Each of the five selections has its own gate, which keeps the fanout of a gate to 8 to 20
selections and one or two buffer levels (commit 1f4a4e9).

**Strobes behind the clock tree (flow).** After clock-tree synthesis the strobe gates hung on the
tree's second buffer level, so `cclk` left its port 0.727 ns after the falling clock edge at the
slow Liberty, almost as late as the registers' clock (0.796 ns), and the comparators lost that time
from their half cycle (commit d5e9950). `flow/post_cts.tcl` connects the gates to the clock pin's
net and removes the buffers left without a load; `cclk` now leaves after 0.346 ns and trails the
coarse registers' clock by 0.32 ns (commit 46b8dfe).

**Sampling controls at their 1.5 ns limit (flow).** `track`, `rechg` and `range_hiz` reached their
ports 1.526 ns after the clock edge at the slow Liberty, 0.026 ns over the limit, because their
register received the clock 0.86 ns after the edge through six levels of sg13g2_buf_16 (commit
46b8dfe). `flow/post_cts.tcl` now connects that register to the clock pin's net as well, and moves
it with its inverter and port buffers, the coarse strobe's gate and the range release beside the
clock pin, whose group of ports now holds `track`, `rechg` and `range_hiz` too. `track` leaves
0.78 ns after the edge at the slow Liberty (commit 46375a0).

**Main strobe beside the clock pin (flow).** With every gate on the clock pin's net moved beside
the pin, `clk_cmp` left 0.35 ns after the falling edge at the slow Liberty, 0.18 ns earlier than
before, and the fine steps lost that settling time. In the converter at slow the step of fine 2 was
still moving by 1.5 mV/ns at the next strobe, and the final residue read 5.65 LSB (`signoff sim
signoff/adc.toml convert --corner slow`, commit da58793). The main strobe's gate now stays where
placement puts it, and `clk_cmp` leaves after 0.65 ns, within the main decisions' setup slack
(0.107 ns at the slow Liberty, commit 46375a0).

**Coarse comparator's output stage (coarse_quantizer).** At the slow corner the coarse comparator's
outputs crossed 2.02 ns after the middle of the strobe's edge for 10 mV from a threshold (`make
blocks CORNER=slow BLOCKS=coarse_quantizer`, commit 6e0f5cb), and 2.32 ns at the outer threshold
with the probes placed at the quantizer's own thresholds, where the raised plates lift the PMOS
pair's common mode to 0.48 V. Neither a pair and tail of four times the width (1.91 ns) nor wider
NOR pull-ups (slower, from the load on the latch nodes) closed it. Two more range plates a side
raise the share of the plates that do not sample the input from 0.55 to 0.63 of the top plate, so
the common mode stays at 0.22 to 0.39 V by the plates' capacitances, while the thresholds stay
where the sampled capacitance puts them. The last outer decision then takes 1.29 ns (0 wrong
decisions, 15 thresholds, the same bench on the circuit of commit da58793), which the SDC takes as
the coarse decisions' input delay.

**First coarse decision behind the range step (coarse_quantizer, flow).** With each comparator
decision reaching the co-simulated logic after the routed capture path, the converter at slow took a
wrong coarse code whenever the first coarse decision had to turn the coarse comparator's held output
over, and the fine search saturated (for example 547 for the level of code 8 at 73 mV, right after
code 0; `signoff sim signoff/adc.toml convert --corner slow`, commit e7ab15c). `range_hiz` left its
register behind the clock tree 1.45 ns after the falling edge, 1.1 ns after `cclk`, and the PMOS
pair decided a moderate input only once the range step had lowered its common mode. The converter
bench had let the logic take the decisions on the ideal clock edge, 0.36 ns earlier than the routed
registers, and its ascending levels turned the output over only for inputs of 167 mV or more.
`range_hiz` now falls through a gate on the clock pin's net (`range_release`), as the strobes do, so
the range step leaves 0.49 ns after the falling edge with the first strobe (0.36 ns), which the
coarse block bench has always assumed (commit 46375a0). The converter bench delays the decisions by
the capture path and runs every level after a conversion whose last coarse decision went the other
way (`coarse_flips`).

**Output arithmetic behind the last fine decision (flow).** With the strobes and the sampling
register on the clock pin's net, a routed block missed setup by 0.072 ns at the slow Liberty from
`fine_bits[0]` to `dout` (`make flow` on the working tree before commit da58793), the one term of the output arithmetic with a single cycle. The code is
now computed for both values of that decision from the terms that hold for two cycles, and
`fine_bits[0]` only selects between them (`prepared_select`). Yosys (`equiv_make`,
`equiv_simple -seq 5`, `equiv_induct -seq 5`, `equiv_status -assert`) proved the module equal to
the one before on all 969 matched signals (both on the working tree before commit da58793).

**Model agreement on integer codes (model).** The model and the transistors differ by 0.605 LSB
rms at typ (0.459 and 0.437 at slow and fast) on the 16 levels of `convert` (commit e2417c5). The
levels sit anywhere in their code bins, so each converter's rounding enters the comparison, and
the transistors' fine search ends up to 2.26 LSB from its own fractional code (level 0 at typ),
which the model does not reproduce. Taking the converter's trim slack into the model's aux table
brought typ to 0.515 LSB but its SFDR at slow to 67.42 dB, and the fine steps' driver charge
(below) brought typ to 0.554 LSB, so both were taken back (commit f46d6f1,
`doc/attempts/model_agreement.md`). The row stays open at typ.

**Fine steps' driver charge in the model (model).** The transistors' reservoir fell by 9 to 10 mV
through the fine search at typ and the model's by about 3 mV, because each fine step also charges
its driver and its plate's wiring from the reservoir. The characterisation now measures that charge
per fine bit, with the side's segments low and raised, and the model takes it from the reservoir at
every raise (`doc/model.md`). On the drawn side it reaches about 31 fC a raise for the 5 µm stages
of 32r and 16, whose plates carry 31 to 32 fF of wiring. With it the model bench at fast gave
55.62 dB of SNDR and 66.90 dB of SFDR, against 58.2 and 71.7 dB without it, so the `sndr` and
`sfdr` rows now miss at fast (`doc/attempts/model_agreement.md`, attempt 4). Less wiring on the
plates of 32r and 16, or smaller stages where the kickback allows, is the circuit's side of it.

**Cost of the characterisation (model).** `model/characterise.tcl` took 601 to 714 CPU-seconds a
corner, most of it the switch's sine at reltol 1e-4 (1e-3 left single held samples 1.5 mV off the
fit at fast). The `convert` and `model` benches each characterise, and the planted model fault runs
the model bench again, so the whole `.ci/run` took 270.6 CPU-minutes against 190
(`doc/runs.md`, run times). The switch now fits 15 samples spread evenly over the sine instead of
50, the comparator's loaded search runs at one common mode, the drops of codes 8 to 15 mirror
those of 0 to 7, and the coarse search closes at 2 LSB from a first pair 5 mV either side. At typ
the characterisation took 223 CPU-seconds against 441 for the former one on the same machine, and
the parameters moved by less than their stated tolerances (commit 97e72ec, `doc/runs.md`,
characterisation in fewer runs). The model's SFDR at typ moved by 0.43 dB on them, because the
model's aux table takes the shallowest drop within 1 µV of the least spread, and the drops'
changes of at most 2.2 µV (the mirrored codes and the new order of the frames) changed its entries.

**A converter run without the co-simulation library.** A `convert` run after `make core netlists`
alone stopped in its cleared pass with "measure ts: out of interval", because `make all` had not
built `build/cosim/sar_ctrl_cosim.so` and the logic never ran. `make test` builds it first.

**Missing codes from the digital fine gain (logic, model).** The model's code-density ramp at typ
gave 10 missing codes, all in coarse codes 0 to 2 and 13 to 15 (`signoff sim signoff/adc.toml
model --corner typ`, commit 6a0004d). The fine search resolves whole LSBs and the output stage
scales its fine part by 1 + g/256 before rounding, so with a fine-gain entry g above zero about
g/256 of the output codes of that coarse code are never given. The same codes are missing with the
noise off, and with the entries cleared one code is missing but the INL reaches ±1.5 LSB. A half-LSB
step at the end of the fine search, or a fine search with more redundancy before the scaling, would
remove them. No row of the specification reads missing codes, and the circuit is unchanged.

**A corner's characterisation run twice, the flow three times (CI cost).** `convert` and `model`
each characterised the blocks at their corner, and the stretch row on the logic's power asks the
flow for every corner though its figures do not depend on one, so the whole `.ci/run` of commit
e7898d2 took 270.6 CPU-minutes. `tools/once.tcl` now keeps the first caller's output under the
signoff run's folder (`shared/NAME`), and later callers of the same name in that run wait for it
and print it: the characterisation is named by its corner and a hash of the header and netlist, and
the flow once a run.

**Top-plate readings after the strobe (convert).** With the routed port delays in the deck, the
`convert` bench stopped at fast with "last fine step moved the top plates the wrong way": its
readings of the top plates before and after the last fine step were fixed at 62.4 and 67.4 ns after
the fall of `track`, 0.1 ns ahead of the strobes when both edges leave the logic at once, but the
routed `track` trails the clock by 0.61 to 1.45 ns and the strobe by only 0.22 to 0.52 ns. Both
readings then fell after their strobes and caught the comparator's kickback (a hand run of the
failing part at fast, commit c94d53a). The readings are now taken 0.1 ns ahead of each strobe's
own rise.

**A shared characterisation that no bench shared (CI cost).** The first shared characterisation
was named by a hash of the header and the netlist as each bench received them, but signoff heads
each bench's copy of the netlist with the bench's own name, so `convert` and `model` hashed to
different names and each corner was characterised twice in the clean-clone runs of commits 2ab65ac
and 94d6b1c (two `characterise-typ-*` folders in the run's `shared`). The hash now leaves out the
comment lines of both files.

**The model on an extracted side (model).** With `cdac_side` extracted, the model could not convert
the bench's levels ("fit needs two or more pairs"), because its steps came out 9 % short of its
sampled capacitance and its outer coarse codes clipped: on the drawn side each bottom plate's
coupling to the top plate (115 fF in all) had been counted as top-plate parasitic. The
characterisation now adds each plate's coupling to its own weight and gives every segment its own
weight (commits ad51b97 and 12d4e23).

**The model's trim on another common drop (model).** The model's aux trim took the common drop of
the least spread, and the converter's trim the shallowest within 0.05 mV of it. When the larger
coarse range plates made the coarse DAC draw 0.2 to 0.3 mV more before apply, the model's choice
jumped about 10 mV deeper than the converter's (aux entries 122 against 101 at code 0 at typ), and
its SFDR at typ fell from 70.90 to 65.10 dB and its agreement at slow to 0.529 LSB (parameters of
the clean-clone CI run of commit 46375a0). The model now takes its common drop by the converter's
rule, and lands within one entry of the converter's tables at typ (commit 9481a8e).

**Characterisation that stopped at slow (model).** At slow one probe of the coarse threshold k0
split its latch by only 0.10 V at the read, and the coarse search stopped with no decision. A probe
that has not split by the read is now taken by the sign of its latch, with the read time as its
split time (commit 7a8449b).

**A planted fault that the extraction hid (faults).** The C32r slip was planted in the side's
schematic. Once `adc.toml` gave `cdac_side` its layout, the converter and the model simulated the
extraction, which the slip never reached, so the fault could not move the model. The slip is now
typed in the drawn side's column plan (14 units a half in place of 16), which takes the model's
SNDR to 44.6 to 45.2 dB at every corner (`signoff run signoff/adc.toml --only faults`, commit
4bbadbf).

**Figure sources in signoff's tables (datasheet).** Signoff's table of values calls a figure's
netlist "schematic" while any cell of its run is simulated from the schematic, so the converter
benches on the extracted side came out as schematic. `tools/datasheet.tcl` takes the benches that
simulate a cell given its layout from `signoff/adc.toml` and names their source "extracted side,
other cells schematic".

**Fine stages of 32r, 16 and 8 (cdac_side).** These three fine plates kept the 5/1 µm output pair
of the segments, and each raise took 24 to 34 fC from the reservoir beyond its capacitor at fast
on the drawn side. The charge is not in proportion to the bits' weights (0.45 fC/fF on 32r, 1.4
fC/fF on 8), so the per-code fine gain could not take it up, and the model's code density at fast
showed a DNL of ±0.9 LSB every 8 codes in the outer coarse codes and SFDR 66.48 dB. The three
pairs are now 3/0.6, 2/0.4 and 1.5/0.3 µm, with the ratio of the others, so that kickback still
sees one on resistance to `vres` and to ground. The model bench then gives 56.89 dB and 68.67 dB
at fast (commit dc883c2). What is left on these plates is mostly 12 to 16 fF of wiring to ground.

**The model's tables against the converter's (model).** With the smaller fine stages the model's
agreement at fast came out at 0.539 LSB, because the converter's trim took aux entries 16 deeper
than the model's own trim. Both take the shallowest common drop within 0.05 mV of their least
predicted spread, and that spread jumps by up to 0.3 mV between neighbouring drops, so either
choice can move by many entries. The `convert` bench now runs the model on the converter's own
host writes for its agreement (0.427 LSB at fast on the parameters of commit dc883c2) and prints
the figure on the model's own tables
beside it. The model bench keeps its own trim. On the converter's fast tables its SFDR was
67.65 dB on commit dc883c2, and 68.41 dB once the fine columns were stacked (`doc/attempts/sfdr.md`,
attempt 3).

**Fine tracks past spare plates (cdac_side).** In the point-mirrored columns that two small fine
groups share, one group of each pair sat in the top rows of each half, so its metal3 track climbed
the column past spare plates and vss tracks, about 44 µm with 4 to 5 fF to vss. Those columns now
stack their groups from the bottom row, one spare row apart, and mirror them in x alone. Fine 8,
4r, 4 and 2 carry 3.6, 1.9, 3.3 and 2.1 fF less wiring, fine 16 above fine 8 1.0 fF more, and no
two fine nets couple by more than 0.6 fF (extraction of commit 0756f21). The common centroid of
these groups moves up to six rows from the array's centre in y, which a few units can afford.

**The comparator's threshold on the loaded top plates (cdac_side).** With the 5/1 µm segment
stages the main comparator decides +0.88, +0.77 and +0.10 mV off zero at coarse code 0 (typ, slow,
fast, the loaded case of `benches/blocks/strongarm_loaded.cir` on the extracted side), because its
kickback moves the side whose segments sit on `vres` further than the side on ground, and more so
at the lower supplies. Segment and range PMOS of 5.7 µm put it at +0.38, +0.35 and −0.41 mV (commit
1ca9646), but the end codes' residues before the final comparison then grew (1.50 and 1.37 of the
last step at typ and fast), because the reservoir's sag over the last fine raises pushes the
residue the other way at the end codes, and the model at fast gave 55.87 dB of SNDR and 67.62 dB of
SFDR. The stages went back to 5 µm (commit 521a501). The sag and the kickback each need their
own cure: less charge on the last fine raises, and a comparator front end that keeps the kickback
off the top plates.

**The last fine step at the slow corner (convert).** The deck took the last fine step as the change
of the top-plate difference between readings 0.1 ns ahead of the last two strobes. At slow the
fine outputs arrive 1.35 ns after the clock edge against 0.65 ns for the strobe, so the step before
was still settling at 0.1 mV per 0.1 ns when the seventh strobe came, and the comparator's reset
then left another 0.65 mV on the top plates (level 0, waveform of the slow final pass of commit
dc883c2). The measured last step ranged from 0.55 to 2.26 mV against the 1.41 mV of its capacitor.
The reading before the last step is now taken 0.1 ns ahead of that raise's input edge, after the
reset (commit d38039a).

**Tests after the failure count (tests).** The host-write tests of `tests/tools/model_test.tcl`
were added below the line that counts failures, so a failure among them would have left the exit
status at zero. The count now follows every test, and a planted wrong expectation in one of them
made the file exit 1 (commit 918068d).

**Comparator bench at the crossings (make crossed).** `make crossed` copied the comparator's block
bench into each crossing's folder but not `benches/blocks/strongarm_loaded.cir`, which the bench
sources for the loaded threshold and whose includes are relative. The run then stopped there with
"run failed: ngspice exit 1" at every crossing, after the decision, kickback and noise figures.
The crossed runs now copy the decks that a block bench sources with the same path edits (commit
ab74836).
