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
