# coarse_flips

The row asks that each of the 16 levels of `convert`, every one after a conversion whose last
coarse decision went the other way, turns the coarse comparator's held output over with its first
coarse decision, with the comparators' decisions reaching the logic after the routed capture path.

## The miss

On the circuit of commit e7ab15c the row was not measured at slow: six of the 16 levels took a
wrong coarse code in both of the trim's passes, so the trim stopped (`signoff sim
signoff/adc.toml convert --corner slow`). `range_hiz` left its register behind the clock tree
1.45 ns after the falling edge, 1.1 ns after the first coarse strobe, and the coarse comparator
decided a moderate input only after that range step.

## Attempt 1

`range_hiz` falls through a gate on the clock pin's net with the first strobe, and two more range
plates a side lower the coarse comparator's common mode. 16 of 16 at slow (`signoff sim
signoff/adc.toml convert --corner slow` on commit da58793), and 16 of 16 at the three corners in
the clean-clone CI run of commit 9481a8e. The row is met.
