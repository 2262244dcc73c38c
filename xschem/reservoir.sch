v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vref}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vres}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=rechg}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rechg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rechg_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {input inverter, drives the switch gate directly} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=rechg_n}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=rechg}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {pulls the switch gate to vss in 100 ps} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vref}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=rechg_n}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vres}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdda}
T {tau 4.8 ns at slow with the 100 ohm source} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C1[3:0] model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l13 lab=vres}
C {lab_pin.sym} 960 30 0 0 {name=l14 lab=vss}
T {four plates of 2,663 um2 give 16.1 pf at typ} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l15 lab=vres}
C {lab_pin.sym} 0 290 0 0 {name=l16 lab=vss}
T {vres route to both dacs} -60 310 0 0 0.2 0.2 {}
