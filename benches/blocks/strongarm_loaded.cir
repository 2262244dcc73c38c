strongarm on the converter's top plates, coarse codes 0 and 15

.include ../../build/header.spice
.include ../../build/xschem/strongarm.spice
.include ../../build/xschem/cdac_side.spice
.include ../../build/xschem/reservoir.spice

* reservoir at the last fine decision of codes 0 and 15, typical converter with the tables cleared
.param vres_last=0.873

vdda vdda 0 {vdd}
vref vref 0 {vref}
vlo lo 0 0
vhi hi 0 {vdd}
vin vin 0 {vcm}

* the comparator clock as the logic bridge drives it
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)

* reservoirs isolated, as during the conversion
xres0 vref vres0 lo vdda 0 reservoir
xres15 vref vres15 lo vdda 0 reservoir
.ic v(vres0)={vres_last} v(vres15)={vres_last}

* top plates held through 1 gohm, so they float over the few ns of a decision;
* the bisection sets their sources
vtp0 tp0_src 0 0
vtn0 tn0_src 0 0
rtp0 tp0_src top_p0 1g
rtn0 tn0_src top_n0 1g
vtp15 tp15_src 0 0
vtn15 tn15_src 0 0
rtp15 tp15_src top_p15 1g
rtn15 tn15_src top_n15 1g

* code 0: p segments on vres, n segments on ground; fine bits as the search leaves them (35 and 92), aux cleared
xdp0 top_p0 vin lo vres0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo hi lo lo lo hi hi lo lo lo lo lo lo lo lo vdda 0 cdac_side
xdn0 top_n0 vin lo vres0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ hi lo hi hi hi lo lo lo lo lo lo lo lo lo lo vdda 0 cdac_side
xcmp0 top_p0 top_n0 clk outp0 outn0 vdda 0 strongarm

* code 15: the mirror image (fine bits 91 and 36)
xdp15 top_p15 vin lo vres15 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ hi lo hi hi lo hi hi lo lo lo lo lo lo lo lo vdda 0 cdac_side
xdn15 top_n15 vin lo vres15 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo hi lo lo hi lo lo lo lo lo lo lo lo lo lo vdda 0 cdac_side
xcmp15 top_p15 top_n15 clk outp15 outn15 vdda 0 strongarm

xloadp0 outp0 0 cparasitic C=2f
xloadn0 outn0 0 cparasitic C=2f
xloadp15 outp15 0 cparasitic C=2f
xloadn15 outn15 0 cparasitic C=2f
.end
