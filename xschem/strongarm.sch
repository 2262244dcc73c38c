v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 30 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 60 0 0 {name=p3 lab=clk}
C {opin.sym} -200 90 0 0 {name=p4 lab=outp}
C {opin.sym} -200 120 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vdda}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vss}
T {clock buffer} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vdda}
T {minimum load on the logic bridge} 60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=clk}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 600 0 0 1 {name=l10 lab=clkb}
C {lab_pin.sym} 640 30 0 0 {name=l11 lab=clki}
C {lab_pin.sym} 640 0 0 0 {name=l12 lab=vdda}
T {drives the tail and four resets} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=clki}
C {lab_pin.sym} 860 0 0 1 {name=l14 lab=clkb}
C {lab_pin.sym} 900 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l16 lab=vss}
T {sharp edge into the tail} 840 50 0 0 0.2 0.2 {}
T {strongarm core} 0 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 80 420 0 1 {name=l18 lab=clki}
C {lab_pin.sym} 120 450 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 120 420 0 0 {name=l20 lab=vss}
T {narrow tail stretches integration, lowers noise} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 420 0 0 {name=M6 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 390 0 0 {name=l21 lab=xn}
C {lab_pin.sym} 340 420 0 1 {name=l22 lab=inp}
C {lab_pin.sym} 380 450 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 380 420 0 0 {name=l24 lab=vss}
T {wide pair for 0.3 mV noise, about 27 fF per input} 320 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 420 0 0 {name=M7 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 390 0 0 {name=l25 lab=xp}
C {lab_pin.sym} 600 420 0 1 {name=l26 lab=inn}
C {lab_pin.sym} 640 450 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 640 420 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 420 0 0 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 390 0 0 {name=l29 lab=latn}
C {lab_pin.sym} 860 420 0 1 {name=l30 lab=latp}
C {lab_pin.sym} 900 450 0 0 {name=l31 lab=xn}
C {lab_pin.sym} 900 420 0 0 {name=l32 lab=vss}
T {low vgs keeps the pair saturated at 1.08 V} 840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 420 0 0 {name=M9 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 390 0 0 {name=l33 lab=latp}
C {lab_pin.sym} 1120 420 0 1 {name=l34 lab=latn}
C {lab_pin.sym} 1160 450 0 0 {name=l35 lab=xp}
C {lab_pin.sym} 1160 420 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 420 0 0 {name=M10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 390 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 1380 420 0 1 {name=l38 lab=latp}
C {lab_pin.sym} 1420 450 0 0 {name=l39 lab=latn}
C {lab_pin.sym} 1420 420 0 0 {name=l40 lab=vdda}
T {pmos half of latch, 1.3 ns at 1.08 V and -40 C} 1360 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=M11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 650 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 80 680 0 1 {name=l42 lab=latn}
C {lab_pin.sym} 120 710 0 0 {name=l43 lab=latp}
C {lab_pin.sym} 120 680 0 0 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 680 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 650 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 340 680 0 1 {name=l46 lab=clki}
C {lab_pin.sym} 380 710 0 0 {name=l47 lab=latn}
C {lab_pin.sym} 380 680 0 0 {name=l48 lab=vdda}
T {latch reset within 1 ns of the strobe falling} 320 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 680 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 650 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 600 680 0 1 {name=l50 lab=clki}
C {lab_pin.sym} 640 710 0 0 {name=l51 lab=latp}
C {lab_pin.sym} 640 680 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 680 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 650 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 860 680 0 1 {name=l54 lab=clki}
C {lab_pin.sym} 900 710 0 0 {name=l55 lab=xn}
C {lab_pin.sym} 900 680 0 0 {name=l56 lab=vdda}
T {clears x nodes so no memory is left} 840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 680 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 650 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1120 680 0 1 {name=l58 lab=clki}
C {lab_pin.sym} 1160 710 0 0 {name=l59 lab=xp}
C {lab_pin.sym} 1160 680 0 0 {name=l60 lab=vdda}
T {output latch} 0 1040 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1100 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 80 1100 0 1 {name=l62 lab=latn}
C {lab_pin.sym} 120 1130 0 0 {name=l63 lab=setp}
C {lab_pin.sym} 120 1100 0 0 {name=l64 lab=vdda}
T {buffers keep the set-reset load off the latch nodes} 60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=l65 lab=setp}
C {lab_pin.sym} 340 1100 0 1 {name=l66 lab=latn}
C {lab_pin.sym} 380 1130 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1100 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 600 1100 0 1 {name=l70 lab=latp}
C {lab_pin.sym} 640 1130 0 0 {name=l71 lab=setn}
C {lab_pin.sym} 640 1100 0 0 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1100 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l73 lab=setn}
C {lab_pin.sym} 860 1100 0 1 {name=l74 lab=latp}
C {lab_pin.sym} 900 1130 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 900 1100 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1100 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1070 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1120 1100 0 1 {name=l78 lab=setn}
C {lab_pin.sym} 1160 1130 0 0 {name=l79 lab=norp}
C {lab_pin.sym} 1160 1100 0 0 {name=l80 lab=vdda}
T {series pull-up, drives a few fF} 1100 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 0 {name=l81 lab=norp}
C {lab_pin.sym} 1380 1100 0 1 {name=l82 lab=outn}
C {lab_pin.sym} 1420 1130 0 0 {name=l83 lab=outp}
C {lab_pin.sym} 1420 1100 0 0 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1360 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1330 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 80 1360 0 1 {name=l86 lab=setn}
C {lab_pin.sym} 120 1390 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 120 1360 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1360 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1330 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 340 1360 0 1 {name=l90 lab=outn}
C {lab_pin.sym} 380 1390 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 380 1360 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1360 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1330 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} 600 1360 0 1 {name=l94 lab=setp}
C {lab_pin.sym} 640 1390 0 0 {name=l95 lab=norn}
C {lab_pin.sym} 640 1360 0 0 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1360 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1330 0 0 {name=l97 lab=norn}
C {lab_pin.sym} 860 1360 0 1 {name=l98 lab=outp}
C {lab_pin.sym} 900 1390 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 900 1360 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1360 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1330 0 0 {name=l101 lab=outn}
C {lab_pin.sym} 1120 1360 0 1 {name=l102 lab=setp}
C {lab_pin.sym} 1160 1390 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1160 1360 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1360 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 1380 1360 0 1 {name=l106 lab=outp}
C {lab_pin.sym} 1420 1390 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1420 1360 0 0 {name=l108 lab=vss}
T {wire loads} 0 1720 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 1780 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 100 1750 0 0 {name=l109 lab=inp}
C {lab_pin.sym} 100 1810 0 0 {name=l110 lab=vss}
T {estimated route to the top plate} 60 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1780 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 360 1750 0 0 {name=l111 lab=inn}
C {lab_pin.sym} 360 1810 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1780 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 1750 0 0 {name=l113 lab=outp}
C {lab_pin.sym} 620 1810 0 0 {name=l114 lab=vss}
T {estimated output route} 580 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 1780 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 880 1750 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 880 1810 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 1780 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1140 1750 0 0 {name=l117 lab=latn}
C {lab_pin.sym} 1140 1810 0 0 {name=l118 lab=vss}
T {estimated latch wiring} 1100 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1780 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 1750 0 0 {name=l119 lab=latp}
C {lab_pin.sym} 1400 1810 0 0 {name=l120 lab=vss}
