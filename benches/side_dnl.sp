side_dnl: weights of one drawn cdac_side with its drivers, top plate left floating on a high resistance

.param tstep=8n tfirst=10n
vdd vdda 0 {vdd}
vgnd vss 0 0
vref_src vref_pin 0 {vref}
rref vref_pin vres 100
vcm_src vcm_pin 0 {vcm}
* sets the top plate at vcm in the operating point, then holds it for milliseconds
rtop vcm_pin top 1g

* range capacitors stay on their drivers: switches off, drivers enabled
vgate gate 0 0
vrange range_hiz 0 0
vaux aux 0 0

xdac top vcm_pin gate vres
+ seg[14] seg[13] seg[12] seg[11] seg[10] seg[9] seg[8] seg[7] seg[6] seg[5] seg[4] seg[3] seg[2] seg[1] seg[0]
+ fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ aux aux aux aux aux aux aux range_hiz vdda vss cdac_side

* one weight at a time, each high for one step
vs0 seg[0] 0 pulse(0 {vdd} {tfirst+0*tstep} 100p 100p {tstep-100p} 1)
vs1 seg[1] 0 pulse(0 {vdd} {tfirst+1*tstep} 100p 100p {tstep-100p} 1)
vs2 seg[2] 0 pulse(0 {vdd} {tfirst+2*tstep} 100p 100p {tstep-100p} 1)
vs3 seg[3] 0 pulse(0 {vdd} {tfirst+3*tstep} 100p 100p {tstep-100p} 1)
vs4 seg[4] 0 pulse(0 {vdd} {tfirst+4*tstep} 100p 100p {tstep-100p} 1)
vs5 seg[5] 0 pulse(0 {vdd} {tfirst+5*tstep} 100p 100p {tstep-100p} 1)
vs6 seg[6] 0 pulse(0 {vdd} {tfirst+6*tstep} 100p 100p {tstep-100p} 1)
vs7 seg[7] 0 pulse(0 {vdd} {tfirst+7*tstep} 100p 100p {tstep-100p} 1)
vs8 seg[8] 0 pulse(0 {vdd} {tfirst+8*tstep} 100p 100p {tstep-100p} 1)
vs9 seg[9] 0 pulse(0 {vdd} {tfirst+9*tstep} 100p 100p {tstep-100p} 1)
vs10 seg[10] 0 pulse(0 {vdd} {tfirst+10*tstep} 100p 100p {tstep-100p} 1)
vs11 seg[11] 0 pulse(0 {vdd} {tfirst+11*tstep} 100p 100p {tstep-100p} 1)
vs12 seg[12] 0 pulse(0 {vdd} {tfirst+12*tstep} 100p 100p {tstep-100p} 1)
vs13 seg[13] 0 pulse(0 {vdd} {tfirst+13*tstep} 100p 100p {tstep-100p} 1)
vs14 seg[14] 0 pulse(0 {vdd} {tfirst+14*tstep} 100p 100p {tstep-100p} 1)
vf6 fine[6] 0 pulse(0 {vdd} {tfirst+15*tstep} 100p 100p {tstep-100p} 1)
vf5 fine[5] 0 pulse(0 {vdd} {tfirst+16*tstep} 100p 100p {tstep-100p} 1)
vf4 fine[4] 0 pulse(0 {vdd} {tfirst+17*tstep} 100p 100p {tstep-100p} 1)
vf3 fine[3] 0 pulse(0 {vdd} {tfirst+18*tstep} 100p 100p {tstep-100p} 1)
vf2 fine[2] 0 pulse(0 {vdd} {tfirst+19*tstep} 100p 100p {tstep-100p} 1)
vf1 fine[1] 0 pulse(0 {vdd} {tfirst+20*tstep} 100p 100p {tstep-100p} 1)
vf0 fine[0] 0 pulse(0 {vdd} {tfirst+21*tstep} 100p 100p {tstep-100p} 1)

.tran 0.1n 200n
.control
set num_threads=1
save v(top) v(vres)
run
let groups = 22
let k = -1
while k < groups + 1
  let tread = 10n + k*8n + 7.8n
  meas tran vt find v(top) at=$&tread
  meas tran vr find v(vres) at=$&tread
  echo "$&k $&vt $&vr" >> side_weights.txt
  let k = k + 1
end
.endc
.end
