step_cost: reservoir drop of the smallest aux step and of the smallest fine step

.param tedge=100p tsample=10n tbase=20n taux=30n tfine=40n tsettle=4.9n
vdd vdda 0 {vdd}
vgnd vss 0 0
vref_src vref_pin 0 {vref}
rref vref_pin vref 100
vcm_src vcm_pin 0 {vcm}
rinp vcm_pin vinp 50
rinn vcm_pin vinn 50

* track and recharge, then the reservoir is isolated and the range plates released as in a conversion
vtrack track 0 pwl(0 {vdd} {tsample} {vdd} {tsample+tedge} 0)
vrechg rechg 0 pwl(0 {vdd} {tsample} {vdd} {tsample+tedge} 0)
vrange range_hiz 0 pwl(0 {vdd} {tsample+2.5n} {vdd} {tsample+2.5n+tedge} 0)
vclk clk_cmp 0 0
vlow low 0 0

* aux bit 0 rises on both sides, then fine bit 0 on the p side alone
vaux0 aux0 0 pwl(0 0 {taux} 0 {taux+tedge} {vdd})
vfine0 fine0 0 pwl(0 0 {tfine} 0 {tfine+tedge} {vdd})

xboot_p vinp track gate_p top_p vdda vss bootstrap_switch
xboot_n vinn track gate_n top_n vdda vss bootstrap_switch
xres vref vres rechg vdda vss reservoir
xdac_p top_p vinp gate_p vres
+ low low low low low low low low low low low low low low low
+ low low low low low low fine0
+ low low low low low low aux0 range_hiz vdda vss cdac_side
xdac_n top_n vinn gate_n vres
+ low low low low low low low low low low low low low low low
+ low low low low low low low
+ low low low low low low aux0 range_hiz vdda vss cdac_side
xcmp top_p top_n clk_cmp cmp_p cmp_n vdda vss strongarm

.tran 10p 46n
.csparam tbase={tbase} taux={taux} tfine={tfine} tsettle={tsettle}
.control
option reltol=1e-4 abstol=1e-15 vntol=1e-9
run

* the reservoir's own drift over a window without a step is taken off both figures
let t_base_end = tbase + tsettle
let t_aux_before = taux - 0.1n
let t_aux_after = taux + tsettle
let t_fine_before = tfine - 0.1n
let t_fine_after = tfine + tsettle
meas tran base_start find v(vres) at=$&tbase
meas tran base_end find v(vres) at=$&t_base_end
meas tran aux_before find v(vres) at=$&t_aux_before
meas tran aux_after find v(vres) at=$&t_aux_after
meas tran fine_before find v(vres) at=$&t_fine_before
meas tran fine_after find v(vres) at=$&t_fine_after
let drift = base_start - base_end
let aux_lsb_mv = 1e3 * (aux_before - aux_after - drift)
let fine_lsb_mv = 1e3 * (fine_before - fine_after - drift)
let drift_uv = 1e6 * drift
echo "aux_lsb_mv = $&aux_lsb_mv"
echo "fine_lsb_mv = $&fine_lsb_mv"
echo "drift_uv = $&drift_uv"
.endc
.end
