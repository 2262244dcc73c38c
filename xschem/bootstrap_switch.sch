v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=track}
C {opin.sym} -400 -320 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=top}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=track}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=track_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {fast rise of track_n starts the turn-off; 4u against the 20 ff on track_n} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=track_n}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=track}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {pulls the track_n bump down soon after the track edge} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=stack}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=reset}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vdda}
T {bottom reset follows stack, so it is released after the kick} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=reset}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=stack}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
T {weak, so the bottom plate is held until the gate is up} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=boost_top}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=boost_top}
T {recharges the boost cap in the 70 ns hold} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=boost_bottom}
C {lab_pin.sym} 300 260 0 0 {name=l22 lab=reset}
C {lab_pin.sym} 340 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 340 260 0 1 {name=l24 lab=vss}
T {holds the bottom plate through the kick; 8u keeps the dip within 20 mv at fast} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 620 260 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 660 290 0 1 {name=l27 lab=boost_bottom}
C {lab_pin.sym} 660 260 0 1 {name=l28 lab=vss}
T {puts the boost cap on the input} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l29 lab=pass_gate}
C {lab_pin.sym} 940 260 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 980 290 0 1 {name=l31 lab=boost_bottom}
C {lab_pin.sym} 980 260 0 1 {name=l32 lab=vss}
T {pass_gate follows the bottom plate all the way up to vin} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=boost_top}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=pass_gate}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=gate}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=boost_top}
T {1u slows the kick current that m6 must sink; gate up in about 1 ns} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 300 520 0 0 {name=l38 lab=track}
C {lab_pin.sym} 340 550 0 1 {name=l39 lab=pass_gate}
C {lab_pin.sym} 340 520 0 1 {name=l40 lab=vdda}
T {turns m9 off at the track edge; small for a small bump on pass_gate} 260 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l41 lab=pass_gate}
C {lab_pin.sym} 620 520 0 0 {name=l42 lab=track}
C {lab_pin.sym} 660 550 0 1 {name=l43 lab=boost_bottom}
C {lab_pin.sym} 660 520 0 1 {name=l44 lab=vss}
T {kick to the held bottom plate, first thing at the track edge} 580 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l45 lab=gate}
C {lab_pin.sym} 940 520 0 0 {name=l46 lab=boost_top}
C {lab_pin.sym} 980 550 0 1 {name=l47 lab=cascode}
C {lab_pin.sym} 980 520 0 1 {name=l48 lab=vss}
T {gate on boost_top keeps its drain-source near vt while gate falls} 900 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M15 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l49 lab=cascode}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 20 810 0 1 {name=l51 lab=stack}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vss}
T {second cascode; 8u keeps its drain-source within 1.08 v at ff, 85 c} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l53 lab=stack}
C {lab_pin.sym} 300 780 0 0 {name=l54 lab=track_n}
C {lab_pin.sym} 340 810 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 340 780 0 1 {name=l56 lab=vss}
T {sets turn-off, 325 ps at slow} 260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 620 780 0 0 {name=l58 lab=track_n}
C {lab_pin.sym} 660 810 0 1 {name=l59 lab=stack}
C {lab_pin.sym} 660 780 0 1 {name=l60 lab=vdda}
T {holds stack at vdda while tracking} 580 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=M14 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l61 lab=vin}
C {lab_pin.sym} 940 780 0 0 {name=l62 lab=gate}
C {lab_pin.sym} 980 810 0 1 {name=l63 lab=top}
C {lab_pin.sym} 980 780 0 1 {name=l64 lab=vss}
T {ron 76 ohm worst case at slow} 900 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C1 model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l65 lab=boost_top}
C {lab_pin.sym} 0 1070 0 0 {name=l66 lab=boost_bottom}
T {0.86 pf, about 8x the gate load} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1040 0 0 {name=C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l67 lab=stack}
C {lab_pin.sym} 320 1070 0 0 {name=l68 lab=vss}
T {38 ff takes the miller bump of m13 and m16 at turn-off} 260 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1040 0 0 {name=C5 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l69 lab=track_n}
C {lab_pin.sym} 640 1070 0 0 {name=l70 lab=vss}
T {20 ff against the bump from the track edge} 580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1040 0 0 {name=C6 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l71 lab=pass_gate}
C {lab_pin.sym} 960 1070 0 0 {name=l72 lab=boost_bottom}
T {10 ff holds pass_gate at the track edge} 900 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l73 lab=gate}
C {lab_pin.sym} 0 1330 0 0 {name=l74 lab=vss}
T {gate wire to the range and coarse switches} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1300 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l75 lab=top}
C {lab_pin.sym} 320 1330 0 0 {name=l76 lab=vss}
T {top plate wire to the dac} 260 1350 0 0 0.2 0.2 {}
