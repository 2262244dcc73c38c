reservoir_recharge: recharge time constant and residual of one track window, from 36 mV low

vdda vdda 0 {vdd}
vss vss 0 0

* one 30 ns recharge window from 10 ns, through the reference pin's 100 ohm
vrechg rechg 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
vref_src src 0 {vref}
rref src vref 100
xres vref vres rechg vdda vss reservoir
.ic v(vres)={vref-0.036}

.tran 50p 45n
.control
option reltol=1e-5 abstol=1e-15 vntol=1e-9
run
let gap = v(src) - v(vres)
meas tran gap_early find gap at=15n
meas tran gap_late find gap at=30n
meas tran residual find gap at=39.9n
let tau_ns = 1e9 * 15e-9 / ln(gap_early / gap_late)
let residual_mv = 1e3 * residual
echo "tau_ns = $&tau_ns"
echo "residual_mv = $&residual_mv"
.endc
.end
