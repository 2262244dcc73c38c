comparator_offset: input-referred offset of the main comparator, one mismatch sample a run

.param vin_cm=0.89 vspan=40m cycles=128
.param tcycle=5n rin=50 rclk=100 ctop=1.25p cload=2f

vdda vdda 0 {vdd}

* clock, high in the second half of each cycle
vclk clk_src 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n {tcycle})
rclk clk_src clk {rclk}

* differential ramp across the span, one decision a cycle, on top-plate sized capacitors
vinp inp_src 0 pwl(0 {vin_cm-vspan/4} {cycles*tcycle} {vin_cm+vspan/4})
vinn inn_src 0 pwl(0 {vin_cm+vspan/4} {cycles*tcycle} {vin_cm-vspan/4})
rinp inp_src inp {rin}
rinn inn_src inn {rin}
ctopp inp 0 {ctop}
ctopn inn 0 {ctop}
x1 inp inn clk outp outn vdda 0 strongarm
xloadp outp 0 cparasitic C={cload}
xloadn outn 0 cparasitic C={cload}

.csparam cycles={cycles} tcycle={tcycle} supply={vdd}
.tran 10p {cycles*tcycle} 0 100p
.control
save v(inp) v(inn) v(outp) v(outn)
run

* the offset lies between the inputs of the last low and the first high decision
let half = supply / 2
let flip = -1
let k = 1
while k lt cycles
  let tread = k * tcycle - 0.2n
  meas tran out find v(outp) at=$&tread
  if out gt half
    let flip = k
    break
  end
  let k = k + 1
end
if flip lt 2
  echo "comparator_offset: no flip inside the span of the ramp"
  quit 1
end
let tflip = flip * tcycle - tcycle / 2
let tlast = tflip - tcycle
let vdiff = v(inp) - v(inn)
meas tran vhigh find vdiff at=$&tflip
meas tran vlow find vdiff at=$&tlast
let offset_mv = (vhigh + vlow) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
