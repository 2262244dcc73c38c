switch_tracking: held top plates against the input at the sample edge, full-scale sine near 10 MS/s / 2

.include @HEADER@
.include @NETLIST@
* with reltol=1e-3 single held samples came out up to 1.5 mV off the fit at the fast corner
.options method=gear reltol=1e-4

.param frames=19 warmup=4 tframe=100n ttrack=30n tedge=100p
.param fin={7 / 15 / tframe} amp=0.45 phase=87.52

vdda vdda 0 {vdd}
vres_src vres 0 {vref}
vlo lo 0 0

* differential sine through 50 ohm per side. Consecutive samples lie 168 degrees apart on the
* sine, so 15 of them fall on every 24 degrees from the crest: the levels from +0.9 to -0.9 V
* are met on a rising and on a falling input, which keeps the input's slope out of the polynomial
vsrc_p src_p 0 sin({vcm} {amp} {fin} 0 0 {phase})
vsrc_n src_n 0 sin({vcm} {-amp} {fin} 0 0 {phase})
rsrc_p src_p vinp 50
rsrc_n src_n vinn 50

* track for 30 ns of every 100 ns frame; the range capacitors stay on the input
vtrack track 0 pulse({vdd} 0 {ttrack} {tedge} {tedge} {tframe-ttrack-tedge} {tframe})
vhiz range_hiz 0 {vdd}

xboot_p vinp track gate_p top_p vdda 0 bootstrap_switch
xboot_n vinn track gate_n top_n vdda 0 bootstrap_switch
xdac_p top_p vinp gate_p vres lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo range_hiz vdda 0 cdac_side
xdac_n top_n vinn gate_n vres lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo range_hiz vdda 0 cdac_side
xcmp top_p top_n lo cmp_p cmp_n vdda 0 strongarm
xloadp cmp_p 0 cparasitic C=2f
xloadn cmp_n 0 cparasitic C=2f

.csparam frames={frames} warmup={warmup} tframe={tframe} ttrack={ttrack} tedge={tedge} fin={fin} amp={amp} phase={phase}
.control
set noaskquit
save v(top_p) v(top_n)
let tstop = frames * tframe
tran 0.1n $&tstop 0 5n
let vtop = v(top_p) - v(top_n)

* the source's differential input at the middle of the sample edge, the top plates 2 ns
* later, before the range release
let k = warmup
while k lt frames
  let tsample = k * tframe + ttrack + tedge / 2
  let tread = tsample + 2n
  let x = 2 * amp * sin(2 * pi * fin * tsample + phase * pi / 180)
  let slope = 2 * amp * 2 * pi * fin * cos(2 * pi * fin * tsample + phase * pi / 180)
  meas tran y find vtop at=$&tread
  echo "sample $&k $&x $&y $&slope"
  let k = k + 1
end
.endc
.end
