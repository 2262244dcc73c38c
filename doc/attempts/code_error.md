# code_error

The row asks for at most 1.5 LSB of code error on the 16 DC levels of `convert` after gain and
offset removal, at every corner.

## The misses

With the routed port delays of the controller in the converter deck (`flow/port_delays.txt`) and
the top plates read ahead of each strobe, the row was missed at slow by 0.001 LSB (1.501 LSB,
`signoff sim signoff/adc.toml convert --corner slow` on commit 221dbce; 0.985 and 0.505 LSB at typ
and fast). The largest error was level 12 (553.82 mV), converted to 819 where its own fractional
code was 820.68, from a final residue of 1.9 LSB of the last fine step. Later circuits met it at
every corner before the next change to the bench.

With the comparators' decisions also delayed by the routed capture path, and every level after a
conversion whose last coarse decision went the other way, the row was not measured at slow: six of
the 16 levels took a wrong coarse code in both of the trim's passes, so the trim stopped
(`signoff sim signoff/adc.toml convert --corner slow` on commit e7ab15c). The level of code 8
(73 mV, right after code 0) came out as 547 with the fine search saturated.

## Attempt 1

The range step leaves with the first coarse strobe through a gate on the clock pin's net, and two
more coarse range plates a side hold the coarse comparator's common mode at 0.22 to 0.39 V, so
that its decisions come within 1.29 ns at the slow corner. On the same bench at slow every level
took its own coarse code, and the row is met: 0.754 LSB (`signoff sim signoff/adc.toml convert
--corner slow` on commit da58793). The clean-clone CI run of commit 9481a8e, with the main strobe
back where placement puts it, gives 1.177, 0.774 and 0.523 LSB (typ, slow, fast).
