startup: cold start of the whole converter with every capacitor empty and the tables cleared

.include $ROOT/spice/adc_top.spice
.include $ROOT/benches/converter.sp
.model sar d_cosim(simulation="$ROOT/build/cosim/sar_ctrl_cosim.so" delay=10p)

* one level inside coarse code 7, held through every conversion
vlevel_p level_p 0 {vcm-0.0235}
vlevel_n level_n 0 {vcm+0.0235}

* no host writes
vidle idle 0 0
a_cfg [idle idle idle idle idle idle idle idle idle idle idle idle idle idle]
+ [cfg_we cfg_addr4 cfg_addr3 cfg_addr2 cfg_addr1 cfg_addr0 cfg_data7 cfg_data6 cfg_data5 cfg_data4 cfg_data3 cfg_data2 cfg_data1 cfg_data0] to_logic

.tran 0.1n 0.545u 0 1n uic
.control
* the converter passes run at this reltol, and halving it moves vres by far less than 0.5 mV
option reltol=1e-3
save v(track) v(xadc.vres) v(code)
run
let conversions = 5
let ends = vector(conversions)
let codes = vector(conversions)
let k = 0
while k < conversions
  let edge = k + 1
  meas tran ts when v(track)=0.6 fall=$&edge
  let tend = ts + 69.8n
  let tcode = ts + 80n
  meas tran ve find v(xadc.vres) at=$&tend
  meas tran dc find v(code) at=$&tcode
  let ends[k] = ve
  let codes[k] = dc
  let k = k + 1
end

* ready: vres within 0.5 mV and the code within 2 lsb of their last values, and that last
* code near the level's own (-47 mV on the 1.951 vpp design span), so a converter that
* never converts is never ready
let steady = ends[conversions - 1]
let steady_code = codes[conversions - 1]
let expected_code = 511.5 - 0.047 / 1.951 * 1024
let ready = conversions + 1
if abs(steady_code - expected_code) le 8
  let ready = conversions
  let k = conversions - 1
  while k >= 0
    if abs(ends[k] - steady) gt 0.5m
      break
    end
    if abs(codes[k] - steady_code) gt 2
      break
    end
    let ready = k + 1
    let k = k - 1
  end
end
print ends codes
echo "steady_code = $&steady_code"
echo "ready_conversions = $&ready"
.endc
.end
