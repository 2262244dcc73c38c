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

.tran 0.1n 0.645u 0 1n uic
.control
save v(track) v(xadc.vres)
run
let conversions = 6
let ends = vector(conversions)
let k = 0
while k < conversions
  let edge = k + 1
  meas tran ts when v(track)=0.6 fall=$&edge
  let tend = ts + 69.8n
  meas tran ve find v(xadc.vres) at=$&tend
  let ends[k] = ve
  let k = k + 1
end
let steady = ends[conversions - 1]
let ready = conversions
let k = conversions - 1
while k >= 0
  if abs(ends[k] - steady) > 0.5m
    break
  end
  let ready = k + 1
  let k = k - 1
end
print ends
echo "ready_conversions = $&ready"
.endc
.end
