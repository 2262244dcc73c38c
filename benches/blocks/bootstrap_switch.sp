bootstrap_switch: on-resistance, tracking, turn-off, boosted nodes and hd3

.include ../../build/header.spice
.include ../../build/xschem/bootstrap_switch.spice

.param fin=4.9meg
.param dt={1/(256*fin)}
.param tfft={320*dt}
.param tstop={(320+2048)*dt}
.param amp=0.47
.param iprobe=100u

vdda vdda 0 {vdd}
vss vss 0 0

* on-resistance, track held from 10 ns, input ramped across the range
vtrack_a track_a 0 pwl(0 0 10n 0 10.1n {vdd})
vsrc_a src_a 0 pwl(0 {vcm-amp} 45n {vcm-amp} 245n {vcm+amp})
rsrc_ap src_a vin_ap 50
rsrc_an src_a vin_an 50
xap vin_ap track_a gate_ap top_ap vdda vss bootstrap_switch
xan vin_an track_a gate_an top_an vdda vss bootstrap_switch
cgate_ap gate_ap 0 30f
cgate_an gate_an 0 30f
ctop_ap top_ap 0 1.27p
ctop_an top_an 0 1.27p
iprobe_p 0 top_ap {iprobe}
iprobe_n top_an 0 {iprobe}
bron ron 0 v={(v(top_ap)-v(vin_ap)-v(top_an)+v(vin_an))/(2*iprobe)}

* full-scale steps in 30 ns track windows, one per 100 ns frame
vtrack_b track_b 0 pulse(0 {vdd} 10n 100p 100p 29.9n 100n)
vsrc_b src_b 0 pwl(0 {vcm+amp} 60n {vcm+amp} 60.1n {vcm-amp} 160n {vcm-amp} 160.1n {vcm+amp})
rsrc_b src_b vin_b 50
xb vin_b track_b gate_b top_b vdda vss bootstrap_switch
cgate_b gate_b 0 30f
ctop_b top_b 0 1.27p
bdrive drive 0 v={v(gate_b)-v(vin_b)}

* sine for hd3, track held, top read by an ideal sampler
vtrack_c track_c 0 pwl(0 0 10n 0 10.1n {vdd})
vsrc_c src_c 0 sin({vcm} {amp} {fin} 20n)
rsrc_c src_c vin_c 50
xc vin_c track_c gate_c top_c vdda vss bootstrap_switch
cgate_c gate_c 0 30f
ctop_c top_c 0 1.27p

.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14
.tran {dt} {tstop} 0 {dt/4}

* on-resistance
.meas tran ron_lo find v(ron) at=46n
.meas tran ron_mid find v(ron) at=145n
.meas tran ron_hi find v(ron) at=244n
.meas tran ron_max max v(ron) from=46n to=244n
.meas tran ron_min min v(ron) from=46n to=244n

* tracking error at the end of the window and after sampling
.meas tran track_err_down_mv find par('(v(top_b)-v(vin_b))*1e3') at=139.9n
.meas tran track_err_up_mv find par('(v(top_b)-v(vin_b))*1e3') at=239.9n
.meas tran pedestal_down_mv find par('(v(top_b)-v(vin_b))*1e3') at=150n
.meas tran pedestal_up_mv find par('(v(top_b)-v(vin_b))*1e3') at=250n
.meas tran vgs_on_lo find v(drive) at=139.9n
.meas tran vgs_on_hi find v(drive) at=239.9n

.control
run

* turn-off, from the track edge until gate-input falls below 0.4 V and 0
let half = v(vdda)[0] / 2
meas tran edge when v(track_b)=$&half fall=2
meas tran gone_vt when v(drive)=0.4 fall=2
meas tran gone_zero when v(drive)=0 fall=2
let turnoff_vt_ps = 1e12 * (gone_vt - edge)
let turnoff_zero_ps = 1e12 * (gone_zero - edge)
print turnoff_vt_ps
print turnoff_zero_ps

* boosted nodes on the step bench; the switch_stress bench checks every terminal pair
let g = v(gate_b)
let bt = v(xb.boost_top)
let bb = v(xb.boost_bottom)
let pg = v(xb.pass_gate)
let vd = v(vdda)
let boost_bottom_min_v = vecmin(bb)
let boost_top_margin_v = vecmin(bt-vd)
let pass_gate_margin_v = vecmax(pg-vd)
let gate_max_v = vecmax(g)
print boost_bottom_min_v
print boost_top_margin_v
print pass_gate_margin_v
print gate_max_v

* hd3 from a coherent 8-period record
linearize v(top_c)
let n0 = 320
let n1 = 320 + 2047
let record = v(top_c)[n0,n1]
let tr = time[n0,n1]
let w = 2*pi*4.9e6*tr
let c1 = mean(record*cos(w))
let q1 = mean(record*sin(w))
let c3 = mean(record*cos(3*w))
let q3 = mean(record*sin(3*w))
let c2 = mean(record*cos(2*w))
let q2 = mean(record*sin(2*w))
let hd2_dbc = 10*log10((c2*c2+q2*q2)/(c1*c1+q1*q1))
let hd3_dbc = 10*log10((c3*c3+q3*q3)/(c1*c1+q1*q1))
print hd2_dbc
print hd3_dbc
.endc

.end
