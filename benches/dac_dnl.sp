dac_dnl: weights of both main dacs with the reservoir held on vref and the tables cleared

.param tstep=3n tfirst=40n
vdd vdda 0 {vdd}
vgnd vss 0 0
vref_src vref_pin 0 {vref}
rref vref_pin vref 100
vcm_src vcm_pin 0 {vcm}
rinp vcm_pin vinp 50
rinn vcm_pin vinn 50

* controls: track, then range release, reservoir always on vref
vtrack track 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vrange range_hiz 0 pwl(0 {vdd} 32.5n {vdd} 32.6n 0)
vrechg rechg 0 {vdd}
vaux aux 0 0

xboot_p vinp track gate_p top_p vdda vss bootstrap_switch
xboot_n vinn track gate_n top_n vdda vss bootstrap_switch
xres vref vres rechg vdda vss reservoir
xdac_p top_p vinp gate_p vres
+ seg_p[14] seg_p[13] seg_p[12] seg_p[11] seg_p[10] seg_p[9] seg_p[8] seg_p[7] seg_p[6] seg_p[5] seg_p[4] seg_p[3] seg_p[2] seg_p[1] seg_p[0]
+ fine_p[6] fine_p[5] fine_p[4] fine_p[3] fine_p[2] fine_p[1] fine_p[0]
+ aux aux aux aux aux aux aux range_hiz vdda vss cdac_side
xdac_n top_n vinn gate_n vres
+ seg_n[14] seg_n[13] seg_n[12] seg_n[11] seg_n[10] seg_n[9] seg_n[8] seg_n[7] seg_n[6] seg_n[5] seg_n[4] seg_n[3] seg_n[2] seg_n[1] seg_n[0]
+ fine_n[6] fine_n[5] fine_n[4] fine_n[3] fine_n[2] fine_n[1] fine_n[0]
+ aux aux aux aux aux aux aux range_hiz vdda vss cdac_side

* comparator input as the top-plate load
xcmp top_p top_n vss cmp_p cmp_n vdda vss strongarm

* one weight at a time, each high for one step
vsp0 seg_p[0] 0 pulse(0 {vdd} {tfirst+0*tstep} 100p 100p {tstep-100p} 1)
vsp1 seg_p[1] 0 pulse(0 {vdd} {tfirst+1*tstep} 100p 100p {tstep-100p} 1)
vsp2 seg_p[2] 0 pulse(0 {vdd} {tfirst+2*tstep} 100p 100p {tstep-100p} 1)
vsp3 seg_p[3] 0 pulse(0 {vdd} {tfirst+3*tstep} 100p 100p {tstep-100p} 1)
vsp4 seg_p[4] 0 pulse(0 {vdd} {tfirst+4*tstep} 100p 100p {tstep-100p} 1)
vsp5 seg_p[5] 0 pulse(0 {vdd} {tfirst+5*tstep} 100p 100p {tstep-100p} 1)
vsp6 seg_p[6] 0 pulse(0 {vdd} {tfirst+6*tstep} 100p 100p {tstep-100p} 1)
vsp7 seg_p[7] 0 pulse(0 {vdd} {tfirst+7*tstep} 100p 100p {tstep-100p} 1)
vsp8 seg_p[8] 0 pulse(0 {vdd} {tfirst+8*tstep} 100p 100p {tstep-100p} 1)
vsp9 seg_p[9] 0 pulse(0 {vdd} {tfirst+9*tstep} 100p 100p {tstep-100p} 1)
vsp10 seg_p[10] 0 pulse(0 {vdd} {tfirst+10*tstep} 100p 100p {tstep-100p} 1)
vsp11 seg_p[11] 0 pulse(0 {vdd} {tfirst+11*tstep} 100p 100p {tstep-100p} 1)
vsp12 seg_p[12] 0 pulse(0 {vdd} {tfirst+12*tstep} 100p 100p {tstep-100p} 1)
vsp13 seg_p[13] 0 pulse(0 {vdd} {tfirst+13*tstep} 100p 100p {tstep-100p} 1)
vsp14 seg_p[14] 0 pulse(0 {vdd} {tfirst+14*tstep} 100p 100p {tstep-100p} 1)
vfp6 fine_p[6] 0 pulse(0 {vdd} {tfirst+15*tstep} 100p 100p {tstep-100p} 1)
vfp5 fine_p[5] 0 pulse(0 {vdd} {tfirst+16*tstep} 100p 100p {tstep-100p} 1)
vfp4 fine_p[4] 0 pulse(0 {vdd} {tfirst+17*tstep} 100p 100p {tstep-100p} 1)
vfp3 fine_p[3] 0 pulse(0 {vdd} {tfirst+18*tstep} 100p 100p {tstep-100p} 1)
vfp2 fine_p[2] 0 pulse(0 {vdd} {tfirst+19*tstep} 100p 100p {tstep-100p} 1)
vfp1 fine_p[1] 0 pulse(0 {vdd} {tfirst+20*tstep} 100p 100p {tstep-100p} 1)
vfp0 fine_p[0] 0 pulse(0 {vdd} {tfirst+21*tstep} 100p 100p {tstep-100p} 1)
vsn0 seg_n[0] 0 pulse(0 {vdd} {tfirst+22*tstep} 100p 100p {tstep-100p} 1)
vsn1 seg_n[1] 0 pulse(0 {vdd} {tfirst+23*tstep} 100p 100p {tstep-100p} 1)
vsn2 seg_n[2] 0 pulse(0 {vdd} {tfirst+24*tstep} 100p 100p {tstep-100p} 1)
vsn3 seg_n[3] 0 pulse(0 {vdd} {tfirst+25*tstep} 100p 100p {tstep-100p} 1)
vsn4 seg_n[4] 0 pulse(0 {vdd} {tfirst+26*tstep} 100p 100p {tstep-100p} 1)
vsn5 seg_n[5] 0 pulse(0 {vdd} {tfirst+27*tstep} 100p 100p {tstep-100p} 1)
vsn6 seg_n[6] 0 pulse(0 {vdd} {tfirst+28*tstep} 100p 100p {tstep-100p} 1)
vsn7 seg_n[7] 0 pulse(0 {vdd} {tfirst+29*tstep} 100p 100p {tstep-100p} 1)
vsn8 seg_n[8] 0 pulse(0 {vdd} {tfirst+30*tstep} 100p 100p {tstep-100p} 1)
vsn9 seg_n[9] 0 pulse(0 {vdd} {tfirst+31*tstep} 100p 100p {tstep-100p} 1)
vsn10 seg_n[10] 0 pulse(0 {vdd} {tfirst+32*tstep} 100p 100p {tstep-100p} 1)
vsn11 seg_n[11] 0 pulse(0 {vdd} {tfirst+33*tstep} 100p 100p {tstep-100p} 1)
vsn12 seg_n[12] 0 pulse(0 {vdd} {tfirst+34*tstep} 100p 100p {tstep-100p} 1)
vsn13 seg_n[13] 0 pulse(0 {vdd} {tfirst+35*tstep} 100p 100p {tstep-100p} 1)
vsn14 seg_n[14] 0 pulse(0 {vdd} {tfirst+36*tstep} 100p 100p {tstep-100p} 1)
vfn6 fine_n[6] 0 pulse(0 {vdd} {tfirst+37*tstep} 100p 100p {tstep-100p} 1)
vfn5 fine_n[5] 0 pulse(0 {vdd} {tfirst+38*tstep} 100p 100p {tstep-100p} 1)
vfn4 fine_n[4] 0 pulse(0 {vdd} {tfirst+39*tstep} 100p 100p {tstep-100p} 1)
vfn3 fine_n[3] 0 pulse(0 {vdd} {tfirst+40*tstep} 100p 100p {tstep-100p} 1)
vfn2 fine_n[2] 0 pulse(0 {vdd} {tfirst+41*tstep} 100p 100p {tstep-100p} 1)
vfn1 fine_n[1] 0 pulse(0 {vdd} {tfirst+42*tstep} 100p 100p {tstep-100p} 1)
vfn0 fine_n[0] 0 pulse(0 {vdd} {tfirst+43*tstep} 100p 100p {tstep-100p} 1)

.tran 0.1n 180n
.control
option reltol=1e-3
save v(top_p) v(top_n) v(vres)
run
let groups = 44
let k = -1
while k < groups + 1
  if k < 0
    let tread = 38n
  else
    let tread = 40n + k*3n + 2.8n
  end
  meas tran vp find v(top_p) at=$&tread
  meas tran vn find v(top_n) at=$&tread
  meas tran vr find v(vres) at=$&tread
  let dp = vp - 0.6
  let dn = vn - 0.6
  let dr = vr - 0.9
  echo "$&k $&dp $&dn $&dr" >> dac_weights.txt
  let k = k + 1
end
.endc
.end
