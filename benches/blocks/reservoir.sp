reservoir: recharge residual, droop, injection and cold start

.include ../../build/header.spice
.include ../../build/xschem/reservoir.spice

.param tframe=100n
.param twin=30n
.param qconv=0.58p
.param qapply=0.50p

vdda vdda 0 {vdd}
vss vss 0 0

* rechg high for 30 ns at the start of every 100 ns frame, first window at 10 ns
vrechg rechg 0 pulse(0 {vdd} 10n 100p 100p {twin-100p} {tframe})

* conversion draw: most at apply (cycle 8), the rest spread over the fine search
.param iapply={qapply/2n}
.param ifine={(qconv-qapply)/40n}

* recharge from 36 mV low, then steady frames
vref_a src_a 0 {vref}
rref_a src_a vref_a 100
xa vref_a vres_a rechg vdda vss reservoir
iapply_a vres_a 0 pulse(0 {iapply} 60n 100p 100p {2n-100p} {tframe})
ifine_a vres_a 0 pulse(0 {ifine} 70n 100p 100p {40n-100p} {tframe})

* isolated with no draw, for droop and injection
vref_b src_b 0 {vref}
rref_b src_b vref_b 100
xb vref_b vres_b rechg vdda vss reservoir

* cold start
vref_c src_c 0 {vref}
rref_c src_c vref_c 100
xc vref_c vres_c rechg vdda vss reservoir
iapply_c vres_c 0 pulse(0 {iapply} 60n 100p 100p {2n-100p} {tframe})
ifine_c vres_c 0 pulse(0 {ifine} 70n 100p 100p {40n-100p} {tframe})

.ic v(vres_a)={vref-0.036} v(vres_b)={vref} v(vres_c)=0

.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
.tran 50p 610n

.control
run
let gap_a = v(src_a) - v(vres_a)
let gap_c = v(src_c) - v(vres_c)

* first window, from 36 mV low
meas tran residual_first find gap_a at=39.9n
meas tran gap_early find gap_a at=15n
meas tran gap_late find gap_a at=30n
meas tran residual_steady find gap_a at=539.9n
meas tran sag find gap_a at=509.9n

* capacitance from the known draw of one isolated conversion
meas tran vres_before find v(vres_a) at=459.9n
meas tran vres_after find v(vres_a) at=509.9n

* injection at the opening edge and droop while isolated
meas tran vres_shut find v(vres_b) at=39.9n
meas tran vres_open find v(vres_b) at=41n
meas tran vres_close find v(vres_b) at=109.9n

* cold start, error at the end of each window
meas tran cold_1 find gap_c at=39.9n
meas tran cold_2 find gap_c at=139.9n
meas tran cold_3 find gap_c at=239.9n
meas tran cold_4 find gap_c at=339.9n
meas tran cold_5 find gap_c at=439.9n
meas tran cold_6 find gap_c at=539.9n

let residual_first_mv = 1e3 * residual_first
let residual_steady_mv = 1e3 * residual_steady
let sag_mv = 1e3 * sag
let capacitance_pf = 0.58 / (vres_before - vres_after)
let tau_ns = 1e9 * 15e-9 / ln(gap_early / gap_late)
let injection_mv = 1e3 * (vres_open - vres_shut)
let droop_uv = 1e6 * (vres_open - vres_close)
let cold_1_mv = 1e3 * cold_1
let cold_2_mv = 1e3 * cold_2
let cold_3_mv = 1e3 * cold_3
let cold_4_mv = 1e3 * cold_4
let cold_5_mv = 1e3 * cold_5
let cold_6_mv = 1e3 * cold_6
print residual_first_mv
print residual_steady_mv
print sag_mv
print capacitance_pf
print tau_ns
print injection_mv
print droop_uv
print cold_1_mv
print cold_2_mv
print cold_3_mv
print cold_4_mv
print cold_5_mv
print cold_6_mv
.endc

.end
