# setup_slack

The row asks for no negative setup slack in the routed controller at the flow's slow and fast
Liberty corners, with a 5 % derate. `flow/run.tcl` takes `rtl/sar_ctrl.sv` through the stock
sg13g2_stdcell flow and times the routed block with `flow/sar_ctrl.sdc`.

## Attempt 1

The first routed block, with the comparators' decisions taken 1.5 ns after their strobes, the DAC
controls held to 1.5 ns after the clock, and the strobe gates and their port buffers sized up after
the clock tree so that the strobes leave their ports 0.57 ns after the falling clock edge.

| path | slack at the slow Liberty (1.08 V, 125 C) |
|---|---|
| `code`, `gain_active` to `dout` | −0.903 ns |
| `ccmp_p` to `aux` | −0.668 ns |
| `ccmp_p` to `seg_p` | −0.429 ns |
| `cmp_p` to `fine_p` | −0.193 ns |
| worst at the fast Liberty | +0.335 ns |

Run: `signoff sim signoff/adc.toml flow --corner typ` on commit 87c2e9b, and an OpenROAD session on
its routed block for the paths below the first. The output arithmetic has two cycles or more from
every source but the last fine decision, which meets, so a checked multicycle exception would clear
the first row. The comparator paths have half a cycle by design. The characterised decision time
of the main comparator at the slow corner is 1.31 ns for 0.15 mV (`model/characterise.tcl`,
commit e2417c5), which would leave `cmp_p` to `fine_p` at about 0 ns, and the coarse decision
selects the aux entry through two multiplexer levels in the same half cycle, so those paths need a
change in the logic (the aux and segment selection prepared for both outcomes of the last coarse
decision) rather than in the constraints.

## Attempt 2

The comparators' decision times replace the 1.5 ns stand-in, the output arithmetic gets two cycles,
and the decisions reach their registers through one selection.

- The main comparator's inputs are taken 1.31 ns after its strobe, from `comparator_delay_s` at
  the slow corner (1.305 ns for 0.15 mV, CI run of commit e7898d2).
- The coarse comparator's inputs are taken 2.03 ns after its strobe. Its block bench at the slow
  corner (`make blocks CORNER=slow BLOCKS=coarse_quantizer`, commit 6e0f5cb) gives the latch's
  split at half the supply 1.64 ns after the clock edge at worst, and the outputs' difference
  crossing zero 2.02 ns after the middle of the edge, 10 mV either side of each threshold. The
  output stage adds about 0.42 ns to the latch. The output time is the one the logic sees, and it
  is measured as `comparator_delay_s` is.
- `code`, `gain_active` and `fine_bits[7:1]` to `dout` are two-cycle paths. `model/logic_tb.sv`
  counts a failure whenever one of them changes on the edge before `dout` loads.
- Every register that a decision writes has its next value prepared for both outcomes, and a 2:1
  selection in its own module (`decision_select`, kept apart in synthesis) follows the decision.
  With the selection in the same module, ABC had put an a21oi, a mux2 and an and2 behind the
  decision, because it takes every input as arriving at once (the flow's synthesis by hand on the
  working tree before commit d5e9950).

| path | slack at the slow Liberty |
|---|---|
| `ccmp_p` to `seg_n[3]` | −0.700 ns |
| worst at the fast Liberty, the same path | −0.006 ns |
| hold, slow and fast | 0.125 ns, 0.148 ns |

Run: `signoff sim signoff/adc.toml flow --corner typ` on commit d5e9950. On the worst path the
strobe leaves its port 0.727 ns after the falling clock edge, after two clock-tree buffers, and the
decision passes the port buffer (0.105 ns), its gate (0.198 ns), three buffer levels to its 50
selections (0.482 ns) and the mux2 (0.261 ns), against a register clock of 0.796 ns and 0.194 ns of
setup. The three worst endpoints are all coarse decisions.

## Attempt 3

The strobes leave ahead of the clock tree, and the decision fanout is split.

- `flow/post_cts.tcl` connects each strobe gate to the clock pin's net in place of the tree's
  second buffer level, and removes the buffers that are left without a load.
- The DAC and sampling controls and the comparator inputs get x4 port buffers.
- The selections are five `decision_select` instances (coarse registers, `seg_p`, `seg_n`,
  `fine_bits`, and `fine_p` with `fine_n`), each with its own decision gate.

| path | slack at the slow Liberty | at the fast Liberty |
|---|---|---|
| coarse decisions (`ccmp_p` to `coarse_bits[2]`) | −0.319 ns | 0.169 ns |
| main decisions (`cmp_p` to `fine_p[2]`) | 0.287 ns | 0.839 ns |
| DAC and sampling controls, 1.5 ns from the clock pin (`track`, `rechg`, `range_hiz`) | −0.026 ns | 0.84 ns |
| output arithmetic to `dout` | 3.56 ns | 3.85 ns |
| register to register | 0.35 ns | 2.27 ns |
| hold, worst | 0.086 ns | 0.105 ns |

Run: `signoff sim signoff/adc.toml flow --corner typ` on commit 46b8dfe, whose reports give the
coarse row and the hold row, and an OpenROAD session on its routed block and extraction for the
other rows (`report_checks` from or to each group with `flow/sar_ctrl.sdc`, one session a
corner). On the coarse path the strobe now leaves 0.346 ns after the falling edge, the decision
passes the port buffer (0.179 ns), the gate (0.282 ns), one buffer (0.214 ns) and the mux2
(0.254 ns), and the register's clock arrives 0.667 ns after the rising edge with 0.180 ns of
setup.

The row is still missed. The coarse comparator's output decides 2.02 ns after its strobe at the
slow corner (2.03 ns in the SDC), so of the 2.5 ns half cycle, plus the 0.32 ns by which the
register's clock trails the strobe, 0.79 ns remain for the port, the gate, the fanout, the
selection and the setup, which take 1.11 ns at the slow Liberty. The same path meets at the fast
Liberty. Closing it needs a faster coarse comparator output (its output stage alone takes 0.42 ns
after the latch splits) or a coarse decision time with more of the cycle, which the frame does not
give. The controls' 0.026 ns comes
from a clock tree 0.86 ns deep at the slow Liberty, an x1 inverter and the port buffer.

## Attempt 4

The coarse decision comes sooner, the sampling register leaves ahead of the clock tree, and the
last fine decision only selects the output code.

- `range_hiz` falls through a gate on the clock pin's net (`range_release`) with the first coarse
  strobe, and two more range plates a side hold the coarse comparator's common mode at 0.22 to
  0.39 V. Its block bench, with the timing probes 10 mV either side of the quantizer's own
  thresholds, gives 1.29 ns at the slow corner, where the same probes gave 2.32 ns at the outer
  threshold of the earlier circuit, so the SDC takes 1.29 ns for the coarse decisions.
- The register behind `track`, `rechg` and `range_hiz` takes the clock from the pin, and
  `flow/post_cts.tcl` moves it, its inverter and port buffers, the coarse strobe's gate and the
  range release beside the clock pin, whose group of ports holds `track`, `rechg` and `range_hiz`
  too.
- The output code is prepared for both values of `fine_bits[0]`, which then selects one. A routed
  block with the first two changes alone missed by 0.072 ns from `fine_bits[0]` to `dout`.

| path | slack at the slow Liberty | at the fast Liberty |
|---|---|---|
| worst (`csw[0]` at its 1.5 ns) | 0.039 ns | |
| worst, fast Liberty | | 0.768 ns |
| coarse decisions (`ccmp_p` to `coarse_bits[0]`) | 0.441 ns | 0.926 ns |
| main decisions (`cmp_p` to `fine_p[3]`) | 0.107 ns | 0.768 ns |
| registers to the DAC and sampling controls | 0.039 ns | 0.865 ns |
| hold, worst | 0.097 ns | 0.129 ns |

Run: `make port-delays` on commit 46375a0, whose reports give the worst setup and hold slack at
each corner, and one OpenROAD session a corner on its routed block and extraction with
`flow/sar_ctrl.sdc` for the other rows. The row is met. With the main strobe's gate moved beside
the clock pin as well (commit da58793) the worst slack was 0.093 ns, but `clk_cmp` left 0.31 ns
earlier and took that time from the fine steps' settling.
