coarse_quantizer: threshold error against the main dac and decision time

.include ../../build/header.spice
.include ../../build/xschem/coarse_quantizer.spice

* the main dac's lsb and threshold step on the design span of 1.951 vpp
.param vres_bench=0.895 lsb=1.9056m step=121.96m
.param vd=0 ton0=1 ton1=1 ton2=1 ton3=1 ton4=1 ton5=1
.param tsample=20n tedge=100p rin=50 rgate=100 rres=100 cload=3f

vdda vdda 0 {vdd}

* differential dc input
vinp vinp_src 0 {vcm+vd/2}
vinn vinn_src 0 {vcm-vd/2}
rinp vinp_src vin_p {rin}
rinn vinn_src vin_n {rin}

* bootstrap stand-in, vin + vdd while tracking, 0 after the sample edge
vtrack track 0 pwl(0 1 {tsample} 1 {tsample+tedge} 0)
bgatep gatep_src 0 v = (v(vin_p) + {vdd}) * v(track)
bgaten gaten_src 0 v = (v(vin_n) + {vdd}) * v(track)
rgatep gatep_src gate_p {rgate}
rgaten gaten_src gate_n {rgate}

* reservoir held on the bench reference
vres vres_src 0 {vres_bench}
rres vres_src vres {rres}
cres vres 0 16p

* logic: the range release and the strobe leave the controller's clock gates on the falling edge
* of the sample cycle together
vhiz range_hiz 0 pwl(0 {vdd} {tsample+2.5n} {vdd} {tsample+2.5n+tedge} 0)
vcclk cclk 0 pulse(0 {vdd} {tsample+2.5n} {tedge} {tedge} {2.5n-tedge} 5n)
vcsw0 csw0 0 pwl(0 0 {ton0} 0 {ton0+tedge} {vdd})
vcsw1 csw1 0 pwl(0 0 {ton1} 0 {ton1+tedge} {vdd})
vcsw2 csw2 0 pwl(0 0 {ton2} 0 {ton2+tedge} {vdd})
vcsw3 csw3 0 pwl(0 0 {ton3} 0 {ton3+tedge} {vdd})
vcsw4 csw4 0 pwl(0 0 {ton4} 0 {ton4+tedge} {vdd})
vcsw5 csw5 0 pwl(0 0 {ton5} 0 {ton5+tedge} {vdd})

x1 vin_p vin_n gate_p gate_n vres cclk csw5 csw4 csw3 csw2 csw1 csw0 range_hiz ccmp_p ccmp_n vdda 0
+ coarse_quantizer
xloadp ccmp_p 0 cparasitic C={cload}
xloadn ccmp_n 0 cparasitic C={cload}

.control
set noaskquit
option method=gear reltol=1e-4

* search path to threshold k = i - 7 (units of 64 lsb) for i = 0..14, with the earlier decisions right:
* decision index and the time each csw bit rises (1 s for never)
compose dset values 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4
compose on0 values 35n 1 1 1 35n 1 1 1 35n 1 1 1 35n 1 1
compose on1 values 30n 30n 30n 1 1 1 1 1 30n 30n 30n 1 1 1 1
compose on2 values 25n 25n 25n 25n 25n 25n 25n 1 1 1 1 1 1 1 1
compose on3 values 1 1 35n 1 1 1 35n 1 1 1 35n 1 1 1 35n
compose on4 values 1 1 1 1 30n 30n 30n 1 1 1 1 1 30n 30n 30n
compose on5 values 1 1 1 1 1 1 1 1 25n 25n 25n 25n 25n 25n 25n

let worst_error = 0
let worst_time = 0
let worst_output = 0
let wrong = 0
let i = 0
while i lt 15
  let k = i - 7
  let j = dset[i]
  let tdec = 20n + 5n * j - 50p
  let tlook = 20n + 5n * (j - 1) + 2.4n
  let tclk = 20n + 5n * (j - 1) + 2.5n
  let t0 = on0[i]
  let t1 = on1[i]
  let t2 = on2[i]
  let t3 = on3[i]
  let t4 = on4[i]
  let t5 = on5[i]
  alterparam ton0 = $&t0
  alterparam ton1 = $&t1
  alterparam ton2 = $&t2
  alterparam ton3 = $&t3
  alterparam ton4 = $&t4
  alterparam ton5 = $&t5
  * two runs 10 mV either side of the main dac's threshold find this threshold, where the
  * top-plate difference before the decision crosses zero; two more 10 mV either side of it
  * time the decision, which the comparator must get right
  let sweep = 0
  while sweep lt 4
    if sweep lt 2
      let vtest = k * 121.96m + (2 * sweep - 1) * 10m
    else
      let vtest = vcross + (2 * sweep - 5) * 10m
    end
    alterparam vd = $&vtest
    reset
    save v(vdda) v(top_p) v(top_n) v(ccmp_p) v(ccmp_n) v(x1.top_p) v(x1.top_n) v(x1.klatp) v(x1.klatn) v(cclk)
    tran 5p 41n
    let vsup = v(vdda)
    let vh = vsup[0] / 2
    let topdiff = v(x1.top_p) - v(x1.top_n)
    let latdiff = abs(v(x1.klatp) - v(x1.klatn))
    meas tran dtop find topdiff at=$&tlook
    meas tran dout find v(ccmp_p) at=$&tdec
    meas tran tsplit when latdiff=$&vh td=$&tclk cross=1
    * the outputs' decision: the last time before the read that their difference had not yet
    * crossed zero toward it; an output that holds the previous decision gives none
    let outdiff = v(ccmp_p) - v(ccmp_n)
    meas tran dfinal find outdiff at=$&tdec
    let pending = time * (time gt $&tclk) * (time lt $&tdec) * ((outdiff * ((dfinal gt 0) * 2 - 1)) lt 0)
    let tout = vecmax(pending)
    set tout_text = "$&tout"
    set dtop_text = "$&dtop"
    set dout_text = "$&dout"
    set tsplit_text = "$&tsplit"
    set vh_text = "$&vh"
    setplot const
    destroy all

    * results are kept in the const plot, every transient plot is dropped
    if sweep = 0
      let dlow = $dtop_text
      let vlow = vtest
    end
    if sweep = 1
      let vcross = vlow - dlow * (vtest - vlow) / ($dtop_text - dlow)
      let err = (vcross - k * 121.96m) / 1.9056m
      if abs(err) gt abs(worst_error)
        let worst_error = err
      end
      echo "threshold_error_lsb_k$&i = $&err"
    end
    if sweep gt 1
      let miss = abs(($dout_text gt $vh_text) - (sweep - 2))
      let wrong = wrong + miss
      let latency = $tsplit_text - tclk
      if latency gt worst_time
        let worst_time = latency
      end
      * counted from the middle of the 100 ps clock edge
      let output_latency = $tout_text - tclk - 50p
      if output_latency gt worst_output
        let worst_output = output_latency
      end
      echo "probe k$&i sweep $&sweep split $&latency output $&output_latency"
    end
    let sweep = sweep + 1
  end
  let i = i + 1
end
let worst_time_ns = worst_time * 1e9
echo "threshold_error_lsb_worst = $&worst_error"
echo "wrong_decisions = $&wrong"
echo "decision_time_ns_worst = $&worst_time_ns"
let worst_output_ns = worst_output * 1e9
echo "output_time_ns_worst = $&worst_output_ns"
.endc
.end
