v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vin_p}
C {ipin.sym} -200 30 0 0 {name=p2 lab=vin_n}
C {ipin.sym} -200 60 0 0 {name=p3 lab=gate_p}
C {ipin.sym} -200 90 0 0 {name=p4 lab=gate_n}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vres}
C {ipin.sym} -200 150 0 0 {name=p6 lab=cclk}
C {ipin.sym} -200 180 0 0 {name=p7 lab=csw[5:0]}
C {ipin.sym} -200 210 0 0 {name=p8 lab=range_hiz}
C {opin.sym} -200 240 0 0 {name=p9 lab=ccmp_p}
C {opin.sym} -200 270 0 0 {name=p10 lab=ccmp_n}
C {iopin.sym} -200 300 0 0 {name=p11 lab=vdda}
C {iopin.sym} -200 330 0 0 {name=p12 lab=vss}
T {sampling and range release, p side} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=Mp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=vin_p}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=gate_p}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=top_p}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
T {small junction on the top plate, tau under 1 ns} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Mp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=vin_p}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=gate_p}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=rbot_p}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {range plates follow the input} 320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=Mp3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=rbot_p}
C {lab_pin.sym} 600 0 0 1 {name=l10 lab=range_en}
C {lab_pin.sym} 640 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l12 lab=vss}
T {six range plates, as 1 um was for four} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 0 0 0 {name=Cp1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 -30 0 0 {name=l13 lab=top_p}
C {lab_pin.sym} 880 30 0 0 {name=l14 lab=vss}
T {estimated top-plate route} 840 50 0 0 0.2 0.2 {}
T {coarse dac, p side} 0 360 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 420 0 0 {name=Cp4[27:0] model=cap_cmim w=1.155u l=1.155u m=1 spiceprefix=X}
C {lab_pin.sym} 100 390 0 0 {name=l15 lab=top_p}
C {lab_pin.sym} 100 450 0 0 {name=l16 lab=bot2}
T {weight 4, 7 squares per unit, 64 lsb at vres 0.895 V} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 420 0 0 {name=Cp2[13:0] model=cap_cmim w=1.155u l=1.155u m=1 spiceprefix=X}
C {lab_pin.sym} 360 390 0 0 {name=l17 lab=top_p}
C {lab_pin.sym} 360 450 0 0 {name=l18 lab=bot1}
C {sg13g2_pr/cap_cmim.sym} 620 420 0 0 {name=Cp1[6:0] model=cap_cmim w=1.155u l=1.155u m=1 spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l19 lab=top_p}
C {lab_pin.sym} 620 450 0 0 {name=l20 lab=bot0}
C {sg13g2_pr/cap_cmim.sym} 880 420 0 0 {name=Cpd[5:0] model=cap_cmim w=1.155u l=1.155u m=1 spiceprefix=X}
C {lab_pin.sym} 880 390 0 0 {name=l21 lab=top_p}
C {lab_pin.sym} 880 450 0 0 {name=l22 lab=vss}
T {six squares and about 5 fF of switch, gate and wire sample 7.2 units besides weights 4 and 2} 840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 420 0 0 {name=Cpr[5:0] model=cap_cmim w=4.16u l=4.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 390 0 0 {name=l23 lab=top_p}
C {lab_pin.sym} 1140 450 0 0 {name=l24 lab=rbot_p}
T {with weight 1, 0.63 of the top plate: pmos pair at 0.22 to 0.39 V, last outer decision in 1.3 ns at slow} 1100 470 0 0 0.2 0.2 {}
T {sampling and range release, n side} 0 780 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=Mn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 0 {name=l25 lab=vin_n}
C {lab_pin.sym} 80 840 0 1 {name=l26 lab=gate_n}
C {lab_pin.sym} 120 870 0 0 {name=l27 lab=top_n}
C {lab_pin.sym} 120 840 0 0 {name=l28 lab=vss}
T {small junction on the top plate, tau under 1 ns} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 840 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 810 0 0 {name=l29 lab=vin_n}
C {lab_pin.sym} 340 840 0 1 {name=l30 lab=gate_n}
C {lab_pin.sym} 380 870 0 0 {name=l31 lab=rbot_n}
C {lab_pin.sym} 380 840 0 0 {name=l32 lab=vss}
T {range plates follow the input} 320 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 840 0 0 {name=Mn3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 810 0 0 {name=l33 lab=rbot_n}
C {lab_pin.sym} 600 840 0 1 {name=l34 lab=range_en}
C {lab_pin.sym} 640 870 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 640 840 0 0 {name=l36 lab=vss}
T {six range plates, as 1 um was for four} 580 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 840 0 0 {name=Cn1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 810 0 0 {name=l37 lab=top_n}
C {lab_pin.sym} 880 870 0 0 {name=l38 lab=vss}
T {estimated top-plate route} 840 890 0 0 0.2 0.2 {}
T {coarse dac, n side} 0 1200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 1260 0 0 {name=Cn4[27:0] model=cap_cmim w=1.155u l=1.155u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1230 0 0 {name=l39 lab=top_n}
C {lab_pin.sym} 100 1290 0 0 {name=l40 lab=bot5}
T {weight 4, 7 squares per unit, 64 lsb at vres 0.895 V} 60 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1260 0 0 {name=Cn2[13:0] model=cap_cmim w=1.155u l=1.155u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1230 0 0 {name=l41 lab=top_n}
C {lab_pin.sym} 360 1290 0 0 {name=l42 lab=bot4}
C {sg13g2_pr/cap_cmim.sym} 620 1260 0 0 {name=Cn1[6:0] model=cap_cmim w=1.155u l=1.155u m=1 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l43 lab=top_n}
C {lab_pin.sym} 620 1290 0 0 {name=l44 lab=bot3}
C {sg13g2_pr/cap_cmim.sym} 880 1260 0 0 {name=Cnd[5:0] model=cap_cmim w=1.155u l=1.155u m=1 spiceprefix=X}
C {lab_pin.sym} 880 1230 0 0 {name=l45 lab=top_n}
C {lab_pin.sym} 880 1290 0 0 {name=l46 lab=vss}
T {six squares and about 5 fF of switch, gate and wire sample 7.2 units besides weights 4 and 2} 840 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1260 0 0 {name=Cnr[5:0] model=cap_cmim w=4.16u l=4.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1230 0 0 {name=l47 lab=top_n}
C {lab_pin.sym} 1140 1290 0 0 {name=l48 lab=rbot_n}
T {with weight 1, 0.63 of the top plate: pmos pair at 0.22 to 0.39 V, last outer decision in 1.3 ns at slow} 1100 1310 0 0 0.2 0.2 {}
T {bottom-plate driver, csw[0]} 0 1620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1680 0 0 {name=M00 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1650 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 80 1680 0 1 {name=l50 lab=csw[0]}
C {lab_pin.sym} 120 1710 0 0 {name=l51 lab=pgate0}
C {lab_pin.sym} 120 1680 0 0 {name=l52 lab=vdda}
T {split input inverter} 60 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1680 0 0 {name=M01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1650 0 0 {name=l53 lab=ngate0}
C {lab_pin.sym} 340 1680 0 1 {name=l54 lab=csw[0]}
C {lab_pin.sym} 380 1710 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 380 1680 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1680 0 0 {name=M02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1650 0 0 {name=l57 lab=pgate0}
C {lab_pin.sym} 600 1680 0 1 {name=l58 lab=range_en}
C {lab_pin.sym} 640 1710 0 0 {name=l59 lab=ngate0}
C {lab_pin.sym} 640 1680 0 0 {name=l60 lab=vss}
T {delay between the halves gives break-before-make} 580 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1680 0 0 {name=M03 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1650 0 0 {name=l61 lab=pgate0}
C {lab_pin.sym} 860 1680 0 1 {name=l62 lab=range_hiz}
C {lab_pin.sym} 900 1710 0 0 {name=l63 lab=ngate0}
C {lab_pin.sym} 900 1680 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1680 0 0 {name=M04 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1650 0 0 {name=l65 lab=vres}
C {lab_pin.sym} 1120 1680 0 1 {name=l66 lab=pgate0}
C {lab_pin.sym} 1160 1710 0 0 {name=l67 lab=bot0}
C {lab_pin.sym} 1160 1680 0 0 {name=l68 lab=vdda}
T {settles 60 fF in 0.5 ns at slow} 1100 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1680 0 0 {name=M05 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1650 0 0 {name=l69 lab=bot0}
C {lab_pin.sym} 1380 1680 0 1 {name=l70 lab=ngate0}
C {lab_pin.sym} 1420 1710 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1420 1680 0 0 {name=l72 lab=vss}
T {weight 1 samples the input like the range plates} 1640 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1680 0 0 {name=M06 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1650 0 0 {name=lw0a lab=ngate0}
C {lab_pin.sym} 1640 1680 0 1 {name=lw0b lab=range_hiz}
C {lab_pin.sym} 1680 1710 0 0 {name=lw0c lab=vss}
C {lab_pin.sym} 1680 1680 0 0 {name=lw0d lab=vss}
T {holds the ground half off while tracking} 1600 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1680 0 0 {name=M07 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1650 0 0 {name=lw0e lab=vin_p}
C {lab_pin.sym} 1900 1680 0 1 {name=lw0f lab=gate_p}
C {lab_pin.sym} 1940 1710 0 0 {name=lw0g lab=bot0}
C {lab_pin.sym} 1940 1680 0 0 {name=lw0h lab=vss}
T {15 fF, as the top-plate switch} 1860 1730 0 0 0.2 0.2 {}
T {bottom-plate driver, csw[1]} 0 2040 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2070 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 80 2100 0 1 {name=l74 lab=csw[1]}
C {lab_pin.sym} 120 2130 0 0 {name=l75 lab=pgate1}
C {lab_pin.sym} 120 2100 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2100 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2070 0 0 {name=l77 lab=ngate1}
C {lab_pin.sym} 340 2100 0 1 {name=l78 lab=csw[1]}
C {lab_pin.sym} 380 2130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 380 2100 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2100 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2070 0 0 {name=l81 lab=pgate1}
C {lab_pin.sym} 600 2100 0 1 {name=l82 lab=vdda}
C {lab_pin.sym} 640 2130 0 0 {name=l83 lab=ngate1}
C {lab_pin.sym} 640 2100 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2100 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2070 0 0 {name=l85 lab=pgate1}
C {lab_pin.sym} 860 2100 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 900 2130 0 0 {name=l87 lab=ngate1}
C {lab_pin.sym} 900 2100 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2100 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2070 0 0 {name=l89 lab=vres}
C {lab_pin.sym} 1120 2100 0 1 {name=l90 lab=pgate1}
C {lab_pin.sym} 1160 2130 0 0 {name=l91 lab=bot1}
C {lab_pin.sym} 1160 2100 0 0 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2100 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 0 {name=l93 lab=bot1}
C {lab_pin.sym} 1380 2100 0 1 {name=l94 lab=ngate1}
C {lab_pin.sym} 1420 2130 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 2100 0 0 {name=l96 lab=vss}
T {bottom-plate driver, csw[2]} 0 2460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2520 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2490 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 80 2520 0 1 {name=l98 lab=csw[2]}
C {lab_pin.sym} 120 2550 0 0 {name=l99 lab=pgate2}
C {lab_pin.sym} 120 2520 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2520 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2490 0 0 {name=l101 lab=ngate2}
C {lab_pin.sym} 340 2520 0 1 {name=l102 lab=csw[2]}
C {lab_pin.sym} 380 2550 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 380 2520 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2520 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2490 0 0 {name=l105 lab=pgate2}
C {lab_pin.sym} 600 2520 0 1 {name=l106 lab=vdda}
C {lab_pin.sym} 640 2550 0 0 {name=l107 lab=ngate2}
C {lab_pin.sym} 640 2520 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2520 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2490 0 0 {name=l109 lab=pgate2}
C {lab_pin.sym} 860 2520 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 900 2550 0 0 {name=l111 lab=ngate2}
C {lab_pin.sym} 900 2520 0 0 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2520 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2490 0 0 {name=l113 lab=vres}
C {lab_pin.sym} 1120 2520 0 1 {name=l114 lab=pgate2}
C {lab_pin.sym} 1160 2550 0 0 {name=l115 lab=bot2}
C {lab_pin.sym} 1160 2520 0 0 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2520 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2490 0 0 {name=l117 lab=bot2}
C {lab_pin.sym} 1380 2520 0 1 {name=l118 lab=ngate2}
C {lab_pin.sym} 1420 2550 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1420 2520 0 0 {name=l120 lab=vss}
T {bottom-plate driver, csw[3]} 0 2880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2940 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2910 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 80 2940 0 1 {name=l122 lab=csw[3]}
C {lab_pin.sym} 120 2970 0 0 {name=l123 lab=pgate3}
C {lab_pin.sym} 120 2940 0 0 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2940 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2910 0 0 {name=l125 lab=ngate3}
C {lab_pin.sym} 340 2940 0 1 {name=l126 lab=csw[3]}
C {lab_pin.sym} 380 2970 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 380 2940 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2940 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2910 0 0 {name=l129 lab=pgate3}
C {lab_pin.sym} 600 2940 0 1 {name=l130 lab=range_en}
C {lab_pin.sym} 640 2970 0 0 {name=l131 lab=ngate3}
C {lab_pin.sym} 640 2940 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2940 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2910 0 0 {name=l133 lab=pgate3}
C {lab_pin.sym} 860 2940 0 1 {name=l134 lab=range_hiz}
C {lab_pin.sym} 900 2970 0 0 {name=l135 lab=ngate3}
C {lab_pin.sym} 900 2940 0 0 {name=l136 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 2940 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 2910 0 0 {name=l137 lab=vres}
C {lab_pin.sym} 1120 2940 0 1 {name=l138 lab=pgate3}
C {lab_pin.sym} 1160 2970 0 0 {name=l139 lab=bot3}
C {lab_pin.sym} 1160 2940 0 0 {name=l140 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2940 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2910 0 0 {name=l141 lab=bot3}
C {lab_pin.sym} 1380 2940 0 1 {name=l142 lab=ngate3}
C {lab_pin.sym} 1420 2970 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1420 2940 0 0 {name=l144 lab=vss}
T {weight 1 samples the input like the range plates} 1640 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 2940 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 2910 0 0 {name=lw3a lab=ngate3}
C {lab_pin.sym} 1640 2940 0 1 {name=lw3b lab=range_hiz}
C {lab_pin.sym} 1680 2970 0 0 {name=lw3c lab=vss}
C {lab_pin.sym} 1680 2940 0 0 {name=lw3d lab=vss}
T {holds the ground half off while tracking} 1600 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2940 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2910 0 0 {name=lw3e lab=vin_n}
C {lab_pin.sym} 1900 2940 0 1 {name=lw3f lab=gate_n}
C {lab_pin.sym} 1940 2970 0 0 {name=lw3g lab=bot3}
C {lab_pin.sym} 1940 2940 0 0 {name=lw3h lab=vss}
T {15 fF, as the top-plate switch} 1860 2990 0 0 0.2 0.2 {}
T {bottom-plate driver, csw[4]} 0 3300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3360 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3330 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 80 3360 0 1 {name=l146 lab=csw[4]}
C {lab_pin.sym} 120 3390 0 0 {name=l147 lab=pgate4}
C {lab_pin.sym} 120 3360 0 0 {name=l148 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3360 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3330 0 0 {name=l149 lab=ngate4}
C {lab_pin.sym} 340 3360 0 1 {name=l150 lab=csw[4]}
C {lab_pin.sym} 380 3390 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 380 3360 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3360 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3330 0 0 {name=l153 lab=pgate4}
C {lab_pin.sym} 600 3360 0 1 {name=l154 lab=vdda}
C {lab_pin.sym} 640 3390 0 0 {name=l155 lab=ngate4}
C {lab_pin.sym} 640 3360 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3360 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3330 0 0 {name=l157 lab=pgate4}
C {lab_pin.sym} 860 3360 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 900 3390 0 0 {name=l159 lab=ngate4}
C {lab_pin.sym} 900 3360 0 0 {name=l160 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3360 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 3330 0 0 {name=l161 lab=vres}
C {lab_pin.sym} 1120 3360 0 1 {name=l162 lab=pgate4}
C {lab_pin.sym} 1160 3390 0 0 {name=l163 lab=bot4}
C {lab_pin.sym} 1160 3360 0 0 {name=l164 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3360 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3330 0 0 {name=l165 lab=bot4}
C {lab_pin.sym} 1380 3360 0 1 {name=l166 lab=ngate4}
C {lab_pin.sym} 1420 3390 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1420 3360 0 0 {name=l168 lab=vss}
T {bottom-plate driver, csw[5]} 0 3720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3780 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3750 0 0 {name=l169 lab=vdda}
C {lab_pin.sym} 80 3780 0 1 {name=l170 lab=csw[5]}
C {lab_pin.sym} 120 3810 0 0 {name=l171 lab=pgate5}
C {lab_pin.sym} 120 3780 0 0 {name=l172 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3780 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3750 0 0 {name=l173 lab=ngate5}
C {lab_pin.sym} 340 3780 0 1 {name=l174 lab=csw[5]}
C {lab_pin.sym} 380 3810 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 380 3780 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3780 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3750 0 0 {name=l177 lab=pgate5}
C {lab_pin.sym} 600 3780 0 1 {name=l178 lab=vdda}
C {lab_pin.sym} 640 3810 0 0 {name=l179 lab=ngate5}
C {lab_pin.sym} 640 3780 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3780 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3750 0 0 {name=l181 lab=pgate5}
C {lab_pin.sym} 860 3780 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 900 3810 0 0 {name=l183 lab=ngate5}
C {lab_pin.sym} 900 3780 0 0 {name=l184 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 3780 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 3750 0 0 {name=l185 lab=vres}
C {lab_pin.sym} 1120 3780 0 1 {name=l186 lab=pgate5}
C {lab_pin.sym} 1160 3810 0 0 {name=l187 lab=bot5}
C {lab_pin.sym} 1160 3780 0 0 {name=l188 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3780 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3750 0 0 {name=l189 lab=bot5}
C {lab_pin.sym} 1380 3780 0 1 {name=l190 lab=ngate5}
C {lab_pin.sym} 1420 3810 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1420 3780 0 0 {name=l192 lab=vss}
T {control inverters} 0 4140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4200 0 0 {name=MC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4170 0 0 {name=l193 lab=vdda}
C {lab_pin.sym} 80 4200 0 1 {name=l194 lab=range_hiz}
C {lab_pin.sym} 120 4230 0 0 {name=l195 lab=range_en}
C {lab_pin.sym} 120 4200 0 0 {name=l196 lab=vdda}
T {range driver enable} 60 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4200 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4170 0 0 {name=l197 lab=range_en}
C {lab_pin.sym} 340 4200 0 1 {name=l198 lab=range_hiz}
C {lab_pin.sym} 380 4230 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 380 4200 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4200 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4170 0 0 {name=l201 lab=vdda}
C {lab_pin.sym} 600 4200 0 1 {name=l202 lab=cclk}
C {lab_pin.sym} 640 4230 0 0 {name=l203 lab=cclkb}
C {lab_pin.sym} 640 4200 0 0 {name=l204 lab=vdda}
T {drives the tail and four resets} 580 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 4200 0 0 {name=MC4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4170 0 0 {name=l205 lab=cclkb}
C {lab_pin.sym} 860 4200 0 1 {name=l206 lab=cclk}
C {lab_pin.sym} 900 4230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 900 4200 0 0 {name=l208 lab=vss}
T {coarse comparator} 0 4560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4620 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4590 0 0 {name=l209 lab=vdda}
C {lab_pin.sym} 80 4620 0 1 {name=l210 lab=cclkb}
C {lab_pin.sym} 120 4650 0 0 {name=l211 lab=ktail}
C {lab_pin.sym} 120 4620 0 0 {name=l212 lab=vdda}
T {pmos pair for the 0.2 to 0.4 V common mode} 60 4670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 4620 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4590 0 0 {name=l213 lab=ktail}
C {lab_pin.sym} 340 4620 0 1 {name=l214 lab=top_p}
C {lab_pin.sym} 380 4650 0 0 {name=l215 lab=kxp}
C {lab_pin.sym} 380 4620 0 0 {name=l216 lab=vdda}
T {input load counted in the sampled charge} 320 4670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4620 0 0 {name=MK3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4590 0 0 {name=l217 lab=ktail}
C {lab_pin.sym} 600 4620 0 1 {name=l218 lab=top_n}
C {lab_pin.sym} 640 4650 0 0 {name=l219 lab=kxn}
C {lab_pin.sym} 640 4620 0 0 {name=l220 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 4620 0 0 {name=MK4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 4590 0 0 {name=l221 lab=kxp}
C {lab_pin.sym} 860 4620 0 1 {name=l222 lab=klatn}
C {lab_pin.sym} 900 4650 0 0 {name=l223 lab=klatp}
C {lab_pin.sym} 900 4620 0 0 {name=l224 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 4620 0 0 {name=MK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 4590 0 0 {name=l225 lab=kxn}
C {lab_pin.sym} 1120 4620 0 1 {name=l226 lab=klatp}
C {lab_pin.sym} 1160 4650 0 0 {name=l227 lab=klatn}
C {lab_pin.sym} 1160 4620 0 0 {name=l228 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4620 0 0 {name=MK6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4590 0 0 {name=l229 lab=klatp}
C {lab_pin.sym} 1380 4620 0 1 {name=l230 lab=klatn}
C {lab_pin.sym} 1420 4650 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1420 4620 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4880 0 0 {name=MK7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4850 0 0 {name=l233 lab=klatn}
C {lab_pin.sym} 80 4880 0 1 {name=l234 lab=klatp}
C {lab_pin.sym} 120 4910 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 120 4880 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 4880 0 0 {name=MK8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4850 0 0 {name=l237 lab=klatp}
C {lab_pin.sym} 340 4880 0 1 {name=l238 lab=cclkb}
C {lab_pin.sym} 380 4910 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 380 4880 0 0 {name=l240 lab=vss}
T {reset to ground} 320 4930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 4880 0 0 {name=MK9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 4850 0 0 {name=l241 lab=klatn}
C {lab_pin.sym} 600 4880 0 1 {name=l242 lab=cclkb}
C {lab_pin.sym} 640 4910 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 640 4880 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 4880 0 0 {name=MK10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4850 0 0 {name=l245 lab=kxp}
C {lab_pin.sym} 860 4880 0 1 {name=l246 lab=cclkb}
C {lab_pin.sym} 900 4910 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 900 4880 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 4880 0 0 {name=MK11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 4850 0 0 {name=l249 lab=kxn}
C {lab_pin.sym} 1120 4880 0 1 {name=l250 lab=cclkb}
C {lab_pin.sym} 1160 4910 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1160 4880 0 0 {name=l252 lab=vss}
T {output latch} 0 5240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5300 0 0 {name=ML1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 5270 0 0 {name=l253 lab=ccmp_n}
C {lab_pin.sym} 80 5300 0 1 {name=l254 lab=klatn}
C {lab_pin.sym} 120 5330 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 120 5300 0 0 {name=l256 lab=vss}
T {nor latch, few mV of state-dependent load is fine} 60 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 5300 0 0 {name=ML2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 5270 0 0 {name=l257 lab=ccmp_n}
C {lab_pin.sym} 340 5300 0 1 {name=l258 lab=ccmp_p}
C {lab_pin.sym} 380 5330 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 380 5300 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 5300 0 0 {name=ML3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 5270 0 0 {name=l261 lab=vdda}
C {lab_pin.sym} 600 5300 0 1 {name=l262 lab=klatn}
C {lab_pin.sym} 640 5330 0 0 {name=l263 lab=lmidn}
C {lab_pin.sym} 640 5300 0 0 {name=l264 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 5300 0 0 {name=ML4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 5270 0 0 {name=l265 lab=lmidn}
C {lab_pin.sym} 860 5300 0 1 {name=l266 lab=ccmp_p}
C {lab_pin.sym} 900 5330 0 0 {name=l267 lab=ccmp_n}
C {lab_pin.sym} 900 5300 0 0 {name=l268 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 5300 0 0 {name=ML5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 5270 0 0 {name=l269 lab=ccmp_p}
C {lab_pin.sym} 1120 5300 0 1 {name=l270 lab=klatp}
C {lab_pin.sym} 1160 5330 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1160 5300 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5300 0 0 {name=ML6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 5270 0 0 {name=l273 lab=ccmp_p}
C {lab_pin.sym} 1380 5300 0 1 {name=l274 lab=ccmp_n}
C {lab_pin.sym} 1420 5330 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1420 5300 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5560 0 0 {name=ML7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 5530 0 0 {name=l277 lab=vdda}
C {lab_pin.sym} 80 5560 0 1 {name=l278 lab=klatp}
C {lab_pin.sym} 120 5590 0 0 {name=l279 lab=lmidp}
C {lab_pin.sym} 120 5560 0 0 {name=l280 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 5560 0 0 {name=ML8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 5530 0 0 {name=l281 lab=lmidp}
C {lab_pin.sym} 340 5560 0 1 {name=l282 lab=ccmp_n}
C {lab_pin.sym} 380 5590 0 0 {name=l283 lab=ccmp_p}
C {lab_pin.sym} 380 5560 0 0 {name=l284 lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 620 5560 0 0 {name=CL1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 5530 0 0 {name=l285 lab=ccmp_p}
C {lab_pin.sym} 620 5590 0 0 {name=l286 lab=vss}
T {estimated output route} 580 5610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 5560 0 0 {name=CL2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 5530 0 0 {name=l287 lab=ccmp_n}
C {lab_pin.sym} 880 5590 0 0 {name=l288 lab=vss}
