switch_stress: largest terminal-pair voltage in the bootstrap switch over track and hold frames

.param amp=0.47
.param frame=100n

vdda vdda 0 {vdd}
vss vss 0 0

* 30 ns track in each 100 ns frame, full-scale steps in the hold at both ends of the range
vtrack track 0 pulse(0 {vdd} 10n 100p 100p 29.9n {frame})
vsrc src 0 pwl(0 {vcm-amp} 60n {vcm-amp} 60.5n {vcm+amp} 160n {vcm+amp} 160.5n {vcm-amp}
+ 260n {vcm-amp} 260.5n {vcm+amp})
rsrc src vin 50
xsw vin track gate top vdda vss bootstrap_switch

* range and coarse switches on the gate, dac on the top plate
cgate gate 0 30f
ctop top 0 1.27p

.tran 10p 350n 0 50p
.meas tran track_error_up_mv find par('(v(top)-v(vin))*1e3') at=139.9n
.meas tran track_error_down_mv find par('(v(top)-v(vin))*1e3') at=239.9n

* every node goes to the raw file, where the post step finds each device's terminals
.control
set filetype=ascii
run
write switch_stress.raw
.endc
.end
