comparator: noise estimate, decision time, offset and loaded threshold at the fine search's common mode

.include @HEADER@
.include @NETLIST@
.options method=gear reltol=1e-4

.param cm_low=0.86 cm_high=0.92 cm_search=0.89 vsmall=0.15m vlarge=20m
.param tcycle=5n rin=50 rclk=100 ctop=1.25p cload=2f

vdda vdda 0 {vdd}

* clock, high in the second half of each cycle
vclk clk_src 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n {tcycle})
rclk clk_src clk {rclk}

* decisions at both ends of the common mode, every cycle toggles the output
vinp_l inp_l_src 0 pwl(0 {cm_low-vlarge/2} 4.9n {cm_low-vlarge/2} 5n {cm_low+vsmall/2}
+ 9.9n {cm_low+vsmall/2} 10n {cm_low-vsmall/2} 14.9n {cm_low-vsmall/2} 15n {cm_low+vsmall/2}
+ 19.9n {cm_low+vsmall/2} 20n {cm_low-vsmall/2} 24.9n {cm_low-vsmall/2} 25n {cm_low+vsmall/2})
vinn_l inn_l_src 0 pwl(0 {cm_low+vlarge/2} 4.9n {cm_low+vlarge/2} 5n {cm_low-vsmall/2}
+ 9.9n {cm_low-vsmall/2} 10n {cm_low+vsmall/2} 14.9n {cm_low+vsmall/2} 15n {cm_low-vsmall/2}
+ 19.9n {cm_low-vsmall/2} 20n {cm_low+vsmall/2} 24.9n {cm_low+vsmall/2} 25n {cm_low-vsmall/2})
rinp_l inp_l_src inp_l {rin}
rinn_l inn_l_src inn_l {rin}
ctopp_l inp_l 0 {ctop}
ctopn_l inn_l 0 {ctop}
xl inp_l inn_l clk outp_l outn_l vdda 0 strongarm
xloadp_l outp_l 0 cparasitic C={cload}
xloadn_l outn_l 0 cparasitic C={cload}

vinp_h inp_h_src 0 pwl(0 {cm_high-vlarge/2} 4.9n {cm_high-vlarge/2} 5n {cm_high+vsmall/2}
+ 9.9n {cm_high+vsmall/2} 10n {cm_high-vsmall/2} 14.9n {cm_high-vsmall/2} 15n {cm_high+vsmall/2}
+ 19.9n {cm_high+vsmall/2} 20n {cm_high-vsmall/2} 24.9n {cm_high-vsmall/2} 25n {cm_high+vsmall/2})
vinn_h inn_h_src 0 pwl(0 {cm_high+vlarge/2} 4.9n {cm_high+vlarge/2} 5n {cm_high-vsmall/2}
+ 9.9n {cm_high-vsmall/2} 10n {cm_high+vsmall/2} 14.9n {cm_high+vsmall/2} 15n {cm_high-vsmall/2}
+ 19.9n {cm_high-vsmall/2} 20n {cm_high+vsmall/2} 24.9n {cm_high+vsmall/2} 25n {cm_high-vsmall/2})
rinp_h inp_h_src inp_h {rin}
rinn_h inn_h_src inn_h {rin}
ctopp_h inp_h 0 {ctop}
ctopn_h inn_h 0 {ctop}
xh inp_h inn_h clk outp_h outn_h vdda 0 strongarm
xloadp_h outp_h 0 cparasitic C={cload}
xloadn_h outn_h 0 cparasitic C={cload}

* noise bench, latch nodes held at the supply as at the start of integration
vnp np 0 dc {cm_low} ac 1
vnn nn 0 {cm_low}
vnclk nclk 0 {vdd}
xnoise np nn nclk noutp noutn vdda 0 strongarm
vhold_n xnoise.latn 0 {vdd}
vhold_p xnoise.latp 0 {vdd}
hsense_n sn 0 vhold_n 1k
hsense_p sp 0 vhold_p 1k

.csparam cm_low={cm_low} cm_high={cm_high} cm_search={cm_search} supply={vdd}
.control
set noaskquit

* white input noise of the pair at both ends of the common mode
noise v(sn,sp) vnp lin 2 100meg 101meg
setplot noise1
let density = inoise_spectrum[0]
echo "noise_density l $&density"
alter vnp dc = cm_high
alter vnn dc = cm_high
noise v(sn,sp) vnp lin 2 100meg 101meg
setplot noise3
let density = inoise_spectrum[0]
echo "noise_density h $&density"

save v(clk) v(outp_l) v(outn_l) v(outp_h) v(outn_h) v(xl.clki) v(xl.latn) v(xl.latp) v(xh.clki) v(xh.latn) v(xh.latp)
* 5 ps steps give the decision and integration times of 2 ps steps within 1 ps in 60 % of the time
tran 5p 30n
let vh = supply / 2
let vdrop = 2 * (supply - 0.4)

* decision time from the clock edge at the pin to the output crossing, each cycle checked for sign
foreach end l h
  let dout = v(outp_$end) - v(outn_$end)
  let k = 2
  while k le 6
    let tedge = (k - 1) * 5n + 2.4n
    let tend = k * 5n - 0.1n
    let sgn = 1 - 2 * (k % 2)
    meas tran tclk when v(clk)=$&vh rise=$&k
    meas tran tout when dout=0 td=$&tedge cross=1
    meas tran vfinal find dout at=$&tend
    let right = (vfinal * sgn) gt vh
    let delay = tout - tclk
    echo "decision $end $&k $&delay $&right"
    let k = k + 1
  end
end

* integration time, clock edge inside the cell to a 0.4 V drop of the latch nodes
let latsum_l = v(xl.latn) + v(xl.latp)
let latsum_h = v(xh.latn) + v(xh.latp)
meas tran tclki_l when v(xl.clki)=$&vh rise=3
meas tran tdrop_l when latsum_l=$&vdrop td=12.4n fall=1
meas tran tclki_h when v(xh.clki)=$&vh rise=3
meas tran tdrop_h when latsum_h=$&vdrop td=12.4n fall=1
let tint_l = tdrop_l - tclki_l
let tint_h = tdrop_h - tclki_h
echo "integration l $&tint_l"
echo "integration h $&tint_h"

* offset on top-plate sized capacitors and threshold on the converter's top plates at
* coarse codes 0 and 15, by bisection on the top-plate difference at the middle common mode.
* Searches at 0.86 and 0.92 V gave the same thresholds and offset to the bisection's 0.125 mV
* at typ, slow and fast, so one common mode is searched.
source loaded.cir
save v(outp0) v(outn0) v(outp15) v(outn15) v(outpo) v(outno)
setplot const
* a search whose ends decide the same way fails
let span = 4m
let j = 0
while j lt 1
  let cm = cm_search
  let low0 = -span
  let high0 = span
  let low15 = -span
  let high15 = span
  let lowo = -span
  let higho = span
  let k = 0
  let bad = 0
  while k lt 8
    let mid0 = (low0 + high0) / 2
    let mid15 = (low15 + high15) / 2
    let mido = (lowo + higho) / 2
    if k eq 0
      let mid0 = -span
      let mid15 = -span
      let mido = -span
    end
    if k eq 1
      let mid0 = span
      let mid15 = span
      let mido = span
    end
    alter vtp0 dc = cm + mid0 / 2
    alter vtn0 dc = cm - mid0 / 2
    alter vtp15 dc = cm + mid15 / 2
    alter vtn15 dc = cm - mid15 / 2
    alter vtpo dc = cm + mido / 2
    alter vtno dc = cm - mido / 2
    * steps of 100 ps moved the code-0 threshold by 0.17 mV; 40 ps steps agree with 10 ps
    tran 10p 2.6n 0 40p
    meas tran up0 find v(outp0) at=2.6n
    meas tran dn0 find v(outn0) at=2.6n
    meas tran up15 find v(outp15) at=2.6n
    meas tran dn15 find v(outn15) at=2.6n
    meas tran upo find v(outpo) at=2.6n
    meas tran dno find v(outno) at=2.6n
    let high_0 = up0 gt dn0
    let high_15 = up15 gt dn15
    let high_o = upo gt dno

    * the ends of the search must decide each way
    if k lt 2
      let bad = bad + (high_0 ne k) + (high_15 ne k) + (high_o ne k)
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
      if high_o
        let higho = mido
      else
        let lowo = mido
      end
    end
    destroy all
    let k = k + 1
  end
  let threshold0 = (low0 + high0) / 2
  let threshold15 = (low15 + high15) / 2
  let offset = (lowo + higho) / 2
  echo "threshold $&cm $&bad $&threshold0 $&threshold15 $&offset"
  let j = j + 1
end
.endc
.end
