strongarm: decision time, kickback, input load, noise estimate and threshold on the dac sides

.include ../../build/header.spice
.include ../../build/xschem/strongarm.spice

.param vin_cm=0.9 vsmall=0.15m vlarge=20m
.param tcycle=5n
.param rin=50 rclk=100 ctop=1.25p cload=3f

vdda vdda 0 {vdd}

* clock, high in the second half of each cycle
vclk clk_src 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n {tcycle})
rclk clk_src clk {rclk}

* decision bench, every cycle toggles the output
vinp inp_src 0 pwl(0 {vin_cm-vlarge/2} 4.9n {vin_cm-vlarge/2} 5n {vin_cm+vsmall/2}
+ 9.9n {vin_cm+vsmall/2} 10n {vin_cm-vsmall/2} 14.9n {vin_cm-vsmall/2} 15n {vin_cm+vlarge/2}
+ 19.9n {vin_cm+vlarge/2} 20n {vin_cm-vsmall/2} 24.9n {vin_cm-vsmall/2} 25n {vin_cm+vsmall/2})
vinn inn_src 0 pwl(0 {vin_cm+vlarge/2} 4.9n {vin_cm+vlarge/2} 5n {vin_cm-vsmall/2}
+ 9.9n {vin_cm-vsmall/2} 10n {vin_cm+vsmall/2} 14.9n {vin_cm+vsmall/2} 15n {vin_cm-vlarge/2}
+ 19.9n {vin_cm-vlarge/2} 20n {vin_cm+vsmall/2} 24.9n {vin_cm+vsmall/2} 25n {vin_cm-vsmall/2})
rinp inp_src inp {rin}
rinn inn_src inn {rin}
ctopp inp 0 {ctop}
ctopn inn 0 {ctop}
x1 inp inn clk outp outn vdda 0 strongarm
xloadp outp 0 cparasitic C={cload}
xloadn outn 0 cparasitic C={cload}

* kickback bench, top plates left floating on their own capacitance
vkp kp_src 0 {vin_cm+0.5m}
vkn kn_src 0 {vin_cm-0.5m}
rkp kp_src kp 1g
rkn kn_src kn 1g
ckp kp 0 {ctop}
ckn kn 0 {ctop}
x2 kp kn clk koutp koutn vdda 0 strongarm
xkloadp koutp 0 cparasitic C={cload}
xkloadn koutn 0 cparasitic C={cload}

* noise bench, latch nodes held at the supply as at the start of integration
* the hold sources reach the latch nodes by their names inside the cell (latn, latp)
vnp np 0 dc {vin_cm} ac 1
vnn nn 0 {vin_cm}
vnclk nclk 0 {vdd}
x3 np nn nclk noutp noutn vdda 0 strongarm
vhold_n x3.latn 0 {vdd}
vhold_p x3.latp 0 {vdd}
hsense_n sn 0 vhold_n 1k
hsense_p sp 0 vhold_p 1k

.control
set noaskquit
option method=gear reltol=1e-4

* noise estimate, white input noise of the pair over the integration window
noise v(sn,sp) vnp lin 2 100meg 101meg
setplot noise1
let sdens = inoise_spectrum[0]

* input capacitance during evaluation
ac lin 1 100meg 100meg
let cin_ff = 1e15 * abs(imag(i(vnp))) / (2 * pi * 100meg)
let cin = cin_ff
echo "input_capacitance_ff = $&cin"

save v(vdda) v(clk) v(outp) v(outn) v(kp) v(kn) v(x1.clki) v(x1.latn) v(x1.latp)
tran 2p 30n
let vsup = v(vdda)
let vh = vsup[0] / 2
let dout = v(outp) - v(outn)
let kdiff = v(kp) - v(kn)
let latsum = v(x1.latn) + v(x1.latp)

* decision time from the clock edge at the pin, each cycle checked for sign
let k = 2
let worst = 0
let wrong = 0
while k le 6
  let tedge = (k - 1) * 5n + 2.4n
  let tend = k * 5n - 0.1n
  let sgn = 1 - 2 * (k % 2)
  meas tran tclk when v(clk)=$&vh rise=$&k
  meas tran tout when dout=0 td=$&tedge cross=1
  meas tran vfinal find dout at=$&tend
  if vfinal * sgn lt vh
    let wrong = wrong + 1
  end
  if tout - tclk gt worst
    let worst = tout - tclk
  end
  let k = k + 1
end
let decision_ns = worst * 1e9
echo "decision_time_ns = $&decision_ns"
echo "wrong_decisions = $&wrong"

* integration time, clock edge inside the cell to a 0.4 V drop of the latch nodes, about one pmos threshold
let vdrop = 2 * (vsup[0] - 0.4)
meas tran tclki when v(x1.clki)=$&vh rise=3
meas tran tdrop when latsum=$&vdrop td=12.4n fall=1
let tint = tdrop - tclki

* kickback on floating 1.25 pF plates, cycle 3
meas tran kbefore find kdiff at=12.4n
meas tran kafter find kdiff at=17.4n
meas tran kmax max kdiff from=12.4n to=17.4n
meas tran kmin min kdiff from=12.4n to=17.4n
meas tran cbefore find v(kp) at=12.4n
meas tran cmax max v(kp) from=12.4n to=17.4n
meas tran cmin min v(kp) from=12.4n to=17.4n
let kick_diff_uv = 1e6 * max(abs(kmax - kbefore), abs(kmin - kbefore))
let kick_residual_uv = 1e6 * (kafter - kbefore)
let kick_cm_uv = 1e6 * max(abs(cmax - cbefore), abs(cmin - cbefore))
echo "kickback_diff_peak_uv = $&kick_diff_uv"
echo "kickback_diff_residual_uv = $&kick_residual_uv"
echo "kickback_cm_peak_uv = $&kick_cm_uv"

let noise_uv = 1e6 * sqrt(noise1.sdens * noise1.sdens / (2 * tint))
let tint_ps = tint * 1e12
echo "integration_time_ps = $&tint_ps"
echo "noise_estimate_uv_rms = $&noise_uv"

* threshold on the converter's top plates at coarse codes 0 and 15, by bisection on the
* top-plate difference; the kickback meets bottom plates on the real drivers and vres
source ../../benches/blocks/strongarm_loaded.cir
save v(outp0) v(outn0) v(outp15) v(outn15)

* search state lives in the constant plot, because each run's plot is destroyed
setplot const
* top-plate common mode at the end of the fine search
let top_cm = 0.87
let span = 12m
let low0 = -span
let high0 = span
let low15 = -span
let high15 = span
let k = 0
let bad = 0
while k lt 11
  let mid0 = (low0 + high0) / 2
  let mid15 = (low15 + high15) / 2
  if k eq 0
    let mid0 = -span
    let mid15 = -span
  end
  if k eq 1
    let mid0 = span
    let mid15 = span
  end
  alter vtp0 dc = top_cm + mid0 / 2
  alter vtn0 dc = top_cm - mid0 / 2
  alter vtp15 dc = top_cm + mid15 / 2
  alter vtn15 dc = top_cm - mid15 / 2
  tran 10p 2.6n
  meas tran up0 find v(outp0) at=2.6n
  meas tran dn0 find v(outn0) at=2.6n
  meas tran up15 find v(outp15) at=2.6n
  meas tran dn15 find v(outn15) at=2.6n
  let high_0 = up0 gt dn0
  let high_15 = up15 gt dn15

  * the ends of the search must decide each way
  if k lt 2
    if high_0 ne k
      let bad = bad + 1
    end
    if high_15 ne k
      let bad = bad + 1
    end
  else
    if high_0
      let high0 = mid0
    else
      let low0 = mid0
    end
    if high_15
      let high15 = mid15
    else
      let low15 = mid15
    end
  end
  destroy all
  let k = k + 1
end
if bad eq 0
  let threshold0 = 1e3 * (low0 + high0) / 2
  let threshold15 = 1e3 * (low15 + high15) / 2
  echo "threshold_code0_mv = $&threshold0"
  echo "threshold_code15_mv = $&threshold15"
else
  echo "loaded threshold: the comparator does not decide both ways within 12 mV"
end
.endc
.end
