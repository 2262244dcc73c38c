v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {segments: 15 x 32 units, thermometer; 11 to 14 are range capacitors} 0 -420 0 0 0.3 0.3 {}
T {fine: 32r 16 8 4r 4 2 1 and a grounded dummy; aux: 64 to 1 units, vss on the top plate} 0 -390 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=Cseg0[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=lt0 lab=top}
C {lab_pin.sym} 0 -270 0 0 {name=lb0 lab=bs[0]}
C {sg13g2_pr/cap_cmim.sym} 60 -300 0 0 {name=Cseg1[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -330 0 0 {name=lt1 lab=top}
C {lab_pin.sym} 60 -270 0 0 {name=lb1 lab=bs[1]}
C {sg13g2_pr/cap_cmim.sym} 120 -300 0 0 {name=Cseg2[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=lt2 lab=top}
C {lab_pin.sym} 120 -270 0 0 {name=lb2 lab=bs[2]}
C {sg13g2_pr/cap_cmim.sym} 180 -300 0 0 {name=Cseg3[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=lt3 lab=top}
C {lab_pin.sym} 180 -270 0 0 {name=lb3 lab=bs[3]}
C {sg13g2_pr/cap_cmim.sym} 240 -300 0 0 {name=Cseg4[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=lt4 lab=top}
C {lab_pin.sym} 240 -270 0 0 {name=lb4 lab=bs[4]}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=Cseg5[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=lt5 lab=top}
C {lab_pin.sym} 300 -270 0 0 {name=lb5 lab=bs[5]}
C {sg13g2_pr/cap_cmim.sym} 360 -300 0 0 {name=Cseg6[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -330 0 0 {name=lt6 lab=top}
C {lab_pin.sym} 360 -270 0 0 {name=lb6 lab=bs[6]}
C {sg13g2_pr/cap_cmim.sym} 420 -300 0 0 {name=Cseg7[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=lt7 lab=top}
C {lab_pin.sym} 420 -270 0 0 {name=lb7 lab=bs[7]}
C {sg13g2_pr/cap_cmim.sym} 480 -300 0 0 {name=Cseg8[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=lt8 lab=top}
C {lab_pin.sym} 480 -270 0 0 {name=lb8 lab=bs[8]}
C {sg13g2_pr/cap_cmim.sym} 540 -300 0 0 {name=Cseg9[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 0 {name=lt9 lab=top}
C {lab_pin.sym} 540 -270 0 0 {name=lb9 lab=bs[9]}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=Cseg10[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=lt10 lab=top}
C {lab_pin.sym} 600 -270 0 0 {name=lb10 lab=bs[10]}
C {sg13g2_pr/cap_cmim.sym} 660 -300 0 0 {name=Cseg11[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=lt11 lab=top}
C {lab_pin.sym} 660 -270 0 0 {name=lb11 lab=bs[11]}
C {sg13g2_pr/cap_cmim.sym} 720 -300 0 0 {name=Cseg12[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=lt12 lab=top}
C {lab_pin.sym} 720 -270 0 0 {name=lb12 lab=bs[12]}
C {sg13g2_pr/cap_cmim.sym} 780 -300 0 0 {name=Cseg13[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=lt13 lab=top}
C {lab_pin.sym} 780 -270 0 0 {name=lb13 lab=bs[13]}
C {sg13g2_pr/cap_cmim.sym} 840 -300 0 0 {name=Cseg14[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -330 0 0 {name=lt14 lab=top}
C {lab_pin.sym} 840 -270 0 0 {name=lb14 lab=bs[14]}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=C32r[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=ltf6 lab=top}
C {lab_pin.sym} 0 -120 0 0 {name=lbf6 lab=bf[6]}
C {sg13g2_pr/cap_cmim.sym} 60 -150 0 0 {name=C16[15:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -180 0 0 {name=ltf5 lab=top}
C {lab_pin.sym} 60 -120 0 0 {name=lbf5 lab=bf[5]}
C {sg13g2_pr/cap_cmim.sym} 120 -150 0 0 {name=C8[7:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=ltf4 lab=top}
C {lab_pin.sym} 120 -120 0 0 {name=lbf4 lab=bf[4]}
C {sg13g2_pr/cap_cmim.sym} 180 -150 0 0 {name=C4r[3:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -180 0 0 {name=ltf3 lab=top}
C {lab_pin.sym} 180 -120 0 0 {name=lbf3 lab=bf[3]}
C {sg13g2_pr/cap_cmim.sym} 240 -150 0 0 {name=C4[3:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -180 0 0 {name=ltf2 lab=top}
C {lab_pin.sym} 240 -120 0 0 {name=lbf2 lab=bf[2]}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=C2[1:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=ltf1 lab=top}
C {lab_pin.sym} 300 -120 0 0 {name=lbf1 lab=bf[1]}
C {sg13g2_pr/cap_cmim.sym} 360 -150 0 0 {name=C1 model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -180 0 0 {name=ltf0 lab=top}
C {lab_pin.sym} 360 -120 0 0 {name=lbf0 lab=bf[0]}
C {sg13g2_pr/cap_cmim.sym} 420 -150 0 0 {name=Cdummy model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=ltd lab=top}
C {lab_pin.sym} 420 -120 0 0 {name=lbd lab=vss}
T {dummy completes the binary array} 420 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=Caux64[63:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=lta6 lab=vss}
C {lab_pin.sym} 600 -120 0 0 {name=lba6 lab=ba[6]}
C {sg13g2_pr/cap_cmim.sym} 660 -150 0 0 {name=Caux32[31:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 -180 0 0 {name=lta5 lab=vss}
C {lab_pin.sym} 660 -120 0 0 {name=lba5 lab=ba[5]}
C {sg13g2_pr/cap_cmim.sym} 720 -150 0 0 {name=Caux16[15:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=lta4 lab=vss}
C {lab_pin.sym} 720 -120 0 0 {name=lba4 lab=ba[4]}
C {sg13g2_pr/cap_cmim.sym} 780 -150 0 0 {name=Caux8[7:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -180 0 0 {name=lta3 lab=vss}
C {lab_pin.sym} 780 -120 0 0 {name=lba3 lab=ba[3]}
C {sg13g2_pr/cap_cmim.sym} 840 -150 0 0 {name=Caux4[3:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -180 0 0 {name=lta2 lab=vss}
C {lab_pin.sym} 840 -120 0 0 {name=lba2 lab=ba[2]}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=Caux2[1:0] model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=lta1 lab=vss}
C {lab_pin.sym} 900 -120 0 0 {name=lba1 lab=ba[1]}
C {sg13g2_pr/cap_cmim.sym} 960 -150 0 0 {name=Caux1 model=cap_cmim w=1.155e-6 l=1.155e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -180 0 0 {name=lta0 lab=vss}
C {lab_pin.sym} 960 -120 0 0 {name=lba0 lab=ba[0]}
T {aux units match the main unit, so one step of both sides is about 4.4 fF} 600 -100 0 0 0.2 0.2 {}
T {bottom-plate drivers, break-before-make by skewed input inverters} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MPn[23:0] l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l_pn_s lab=vdda}
C {lab_pin.sym} -20 150 0 0 {name=l_pn_g lab=seg[10:0],fine[6],fine[4:0],aux[6:0]}
C {lab_pin.sym} 20 180 0 1 {name=l_pn_d lab=dn[23:0]}
C {lab_pin.sym} 20 150 0 1 {name=l_pn_b lab=vdda}
T {weak: the output nmos turns on late} -60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNn[23:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l_nn_d lab=dn[23:0]}
C {lab_pin.sym} -20 250 0 0 {name=l_nn_g lab=seg[10:0],fine[6],fine[4:0],aux[6:0]}
C {lab_pin.sym} 20 280 0 1 {name=l_nn_s lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l_nn_b lab=vss}
T {strong: the output nmos turns off first} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MPp[23:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l_pp_s lab=vdda}
C {lab_pin.sym} 180 150 0 0 {name=l_pp_g lab=seg[10:0],fine[6],fine[4:0],aux[6:0]}
C {lab_pin.sym} 220 180 0 1 {name=l_pp_d lab=dp[23:0]}
C {lab_pin.sym} 220 150 0 1 {name=l_pp_b lab=vdda}
T {strong: the output pmos turns off first} 140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MNp[23:0] l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l_np_d lab=dp[23:0]}
C {lab_pin.sym} 180 250 0 0 {name=l_np_g lab=seg[10:0],fine[6],fine[4:0],aux[6:0]}
C {lab_pin.sym} 220 280 0 1 {name=l_np_s lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l_np_b lab=vss}
T {weak: the output pmos turns on late} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MPo[10:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l_op_s lab=vres}
C {lab_pin.sym} 380 150 0 0 {name=l_op_g lab=dp[23:13]}
C {lab_pin.sym} 420 180 0 1 {name=l_op_d lab=bs[10:0]}
C {lab_pin.sym} 420 150 0 1 {name=l_op_b lab=vdda}
T {segments: on resistance from vres equal to the ground driver, so the comparator kickback moves both top plates alike} 340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MNo[10:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l_on_d lab=bs[10:0]}
C {lab_pin.sym} 380 250 0 0 {name=l_on_g lab=dn[23:13]}
C {lab_pin.sym} 420 280 0 1 {name=l_on_s lab=vss}
C {lab_pin.sym} 420 250 0 1 {name=l_on_b lab=vss}
T {pulls the bottom plate to ground during track} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=MPf[3:2] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l_fp_s lab=vres}
C {lab_pin.sym} 680 150 0 0 {name=l_fp_g lab=dp[10:9]}
C {lab_pin.sym} 720 180 0 1 {name=l_fp_d lab=bf[3:2]}
C {lab_pin.sym} 720 150 0 1 {name=l_fp_b lab=vdda}
T {fine 4r and 4: 9 fF settle in 0.1 ns, and each raise takes a tenth of the 5 um stage charge from vres} 640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MNf[3:2] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l_fn_d lab=bf[3:2]}
C {lab_pin.sym} 680 250 0 0 {name=l_fn_g lab=dn[10:9]}
C {lab_pin.sym} 720 280 0 1 {name=l_fn_s lab=vss}
C {lab_pin.sym} 720 250 0 1 {name=l_fn_b lab=vss}
T {same ratio as the large stage} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 150 0 0 {name=MPf[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 120 0 1 {name=l_gp_s lab=vres}
C {lab_pin.sym} 830 150 0 0 {name=l_gp_g lab=dp[8:7]}
C {lab_pin.sym} 870 180 0 1 {name=l_gp_d lab=bf[1:0]}
C {lab_pin.sym} 870 150 0 1 {name=l_gp_b lab=vdda}
T {fine 2 and 1: the smallest stage, because the plate and its wiring are a few fF} 790 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 250 0 0 {name=MNf[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 220 0 1 {name=l_gn_d lab=bf[1:0]}
C {lab_pin.sym} 830 250 0 0 {name=l_gn_g lab=dn[8:7]}
C {lab_pin.sym} 870 280 0 1 {name=l_gn_s lab=vss}
C {lab_pin.sym} 870 250 0 1 {name=l_gn_b lab=vss}
T {same ratio as the larger stages} 790 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPa[6:5] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l_ap_s lab=vres}
C {lab_pin.sym} 980 150 0 0 {name=l_ap_g lab=dp[6:5]}
C {lab_pin.sym} 1020 180 0 1 {name=l_ap_d lab=ba[6:5]}
C {lab_pin.sym} 1020 150 0 1 {name=l_ap_b lab=vdda}
T {aux 64 and 32: 140 fF settles well within the 10 ns apply, top plates on vss so no kickback to balance} 940 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=MNa[6:5] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 1 {name=l_an_d lab=ba[6:5]}
C {lab_pin.sym} 980 250 0 0 {name=l_an_g lab=dn[6:5]}
C {lab_pin.sym} 1020 280 0 1 {name=l_an_s lab=vss}
C {lab_pin.sym} 1020 250 0 1 {name=l_an_b lab=vss}
T {resets the aux plate while tracking} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=MPa[4:2] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l_bp_s lab=vres}
C {lab_pin.sym} 1280 150 0 0 {name=l_bp_g lab=dp[4:2]}
C {lab_pin.sym} 1320 180 0 1 {name=l_bp_d lab=ba[4:2]}
C {lab_pin.sym} 1320 150 0 1 {name=l_bp_b lab=vdda}
T {aux 16 to 4: 35 fF settles in the apply with a tenth of the large stage's charge} 1240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=MNa[4:2] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 220 0 1 {name=l_bn_d lab=ba[4:2]}
C {lab_pin.sym} 1280 250 0 0 {name=l_bn_g lab=dn[4:2]}
C {lab_pin.sym} 1320 280 0 1 {name=l_bn_s lab=vss}
C {lab_pin.sym} 1320 250 0 1 {name=l_bn_b lab=vss}
T {resets the aux plate while tracking} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 150 0 0 {name=MPa[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 120 0 1 {name=l_cp_s lab=vres}
C {lab_pin.sym} 1430 150 0 0 {name=l_cp_g lab=dp[1:0]}
C {lab_pin.sym} 1470 180 0 1 {name=l_cp_d lab=ba[1:0]}
C {lab_pin.sym} 1470 150 0 1 {name=l_cp_b lab=vdda}
T {aux 2 and 1: the smallest stage, because the plate and its wiring are a few fF} 1390 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 250 0 0 {name=MNa[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 220 0 1 {name=l_cn_d lab=ba[1:0]}
C {lab_pin.sym} 1430 250 0 0 {name=l_cn_g lab=dn[1:0]}
C {lab_pin.sym} 1470 280 0 1 {name=l_cn_s lab=vss}
C {lab_pin.sym} 1470 250 0 1 {name=l_cn_b lab=vss}
T {same ratio as the larger stages} 1390 300 0 0 0.2 0.2 {}
T {range capacitors (segments 11 to 14 and the 16-unit fine capacitor): drivers high impedance while range_hiz, input switch on the boosted gate} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPr1[4:0] l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l_pr1_s lab=vdda}
C {lab_pin.sym} -20 500 0 0 {name=l_pr1_g lab=range_hiz}
C {lab_pin.sym} 20 530 0 1 {name=l_pr1_d lab=rx[4:0]}
C {lab_pin.sym} 20 500 0 1 {name=l_pr1_b lab=vdda}
T {series pair of the nor, weak for a late nmos turn-on} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPr2[4:0] l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_pr2_s lab=rx[4:0]}
C {lab_pin.sym} -20 600 0 0 {name=l_pr2_g lab=seg[14:11],fine[5]}
C {lab_pin.sym} 20 630 0 1 {name=l_pr2_d lab=rdn[4:0]}
C {lab_pin.sym} 20 600 0 1 {name=l_pr2_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNr1[4:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l_nr1_d lab=rdn[4:0]}
C {lab_pin.sym} 180 500 0 0 {name=l_nr1_g lab=seg[14:11],fine[5]}
C {lab_pin.sym} 220 530 0 1 {name=l_nr1_s lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l_nr1_b lab=vss}
T {strong: the output nmos turns off first} 140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNr2[4:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l_nr2_d lab=rdn[4:0]}
C {lab_pin.sym} 180 600 0 0 {name=l_nr2_g lab=range_hiz}
C {lab_pin.sym} 220 630 0 1 {name=l_nr2_s lab=vss}
C {lab_pin.sym} 220 600 0 1 {name=l_nr2_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPrp[4:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l_prp_s lab=vdda}
C {lab_pin.sym} 380 500 0 0 {name=l_prp_g lab=seg[14:11],fine[5]}
C {lab_pin.sym} 420 530 0 1 {name=l_prp_d lab=rdp[4:0]}
C {lab_pin.sym} 420 500 0 1 {name=l_prp_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNrp[4:0] l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l_nrp_d lab=rdp[4:0]}
C {lab_pin.sym} 380 600 0 0 {name=l_nrp_g lab=seg[14:11],fine[5]}
C {lab_pin.sym} 420 630 0 1 {name=l_nrp_s lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l_nrp_b lab=vss}
T {same skew as the other drivers} 340 650 0 0 0.2 0.2 {}
T {as wide as the other vres drivers} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPro[3:0] l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l_pro_s lab=vres}
C {lab_pin.sym} 580 500 0 0 {name=l_pro_g lab=rdp[4:1]}
C {lab_pin.sym} 620 530 0 1 {name=l_pro_d lab=bs[14:11]}
C {lab_pin.sym} 620 500 0 1 {name=l_pro_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNro[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l_nro_d lab=bs[14:11]}
C {lab_pin.sym} 580 600 0 0 {name=l_nro_g lab=rdn[4:1]}
C {lab_pin.sym} 620 630 0 1 {name=l_nro_s lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l_nro_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=MNsw[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l_nsw_d lab=bs[14:11]}
C {lab_pin.sym} 780 550 0 0 {name=l_nsw_g lab=gate}
C {lab_pin.sym} 820 580 0 1 {name=l_nsw_s lab=vin}
C {lab_pin.sym} 820 550 0 1 {name=l_nsw_b lab=vss}
T {about 1.3 kohm on 70 fF, near the top-plate switch time constant} 740 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=MNsw16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 1 {name=l_nsw16_d lab=bf[5]}
C {lab_pin.sym} 980 550 0 0 {name=l_nsw16_g lab=gate}
C {lab_pin.sym} 1020 580 0 1 {name=l_nsw16_s lab=vin}
C {lab_pin.sym} 1020 550 0 1 {name=l_nsw16_b lab=vss}
T {the 16-unit capacitor samples as a range capacitor too: half the switch for half the capacitance} 940 620 0 0 0.2 0.2 {}
C {iopin.sym} 1000 100 0 0 {name=p_top lab=top}
C {ipin.sym} 1000 120 0 0 {name=p_vin lab=vin}
C {ipin.sym} 1000 140 0 0 {name=p_gate lab=gate}
C {iopin.sym} 1000 160 0 0 {name=p_vres lab=vres}
C {ipin.sym} 1000 180 0 0 {name=p_seg lab=seg[14:0]}
C {ipin.sym} 1000 200 0 0 {name=p_fine lab=fine[6:0]}
C {ipin.sym} 1000 220 0 0 {name=p_aux lab=aux[6:0]}
C {ipin.sym} 1000 240 0 0 {name=p_range_hiz lab=range_hiz}
C {iopin.sym} 1000 260 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} 1000 280 0 0 {name=p_vss lab=vss}
T {fine 32r, 16 and 8: output pairs sized to their plates, since every fC that a raise takes from vres beyond its capacitor moves the residue by the coarse code's imbalance} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 850 0 0 {name=MPf32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l_f32p_s lab=vres}
C {lab_pin.sym} -20 850 0 0 {name=l_f32p_g lab=dp[12]}
C {lab_pin.sym} 20 880 0 1 {name=l_f32p_d lab=bf[6]}
C {lab_pin.sym} 20 850 0 1 {name=l_f32p_b lab=vdda}
T {fine 32r: 70 fF within 0.2 mV 2 ns after its edge at slow, with 60 % of the 5 um stage charge} -60 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=MNf32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 1 {name=l_f32n_d lab=bf[6]}
C {lab_pin.sym} 180 850 0 0 {name=l_f32n_g lab=dn[12]}
C {lab_pin.sym} 220 880 0 1 {name=l_f32n_s lab=vss}
C {lab_pin.sym} 220 850 0 1 {name=l_f32n_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 850 0 0 {name=MPf16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 820 0 1 {name=l_f16p_s lab=vres}
C {lab_pin.sym} 380 850 0 0 {name=l_f16p_g lab=rdp[0]}
C {lab_pin.sym} 420 880 0 1 {name=l_f16p_d lab=bf[5]}
C {lab_pin.sym} 420 850 0 1 {name=l_f16p_b lab=vdda}
T {fine 16 (range slice): 35 fF within 0.05 mV in 2 ns at slow} 340 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 850 0 0 {name=MNf16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l_f16n_d lab=bf[5]}
C {lab_pin.sym} 580 850 0 0 {name=l_f16n_g lab=rdn[0]}
C {lab_pin.sym} 620 880 0 1 {name=l_f16n_s lab=vss}
C {lab_pin.sym} 620 850 0 1 {name=l_f16n_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 850 0 0 {name=MPf8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 1 {name=l_f8p_s lab=vres}
C {lab_pin.sym} 780 850 0 0 {name=l_f8p_g lab=dp[11]}
C {lab_pin.sym} 820 880 0 1 {name=l_f8p_d lab=bf[4]}
C {lab_pin.sym} 820 850 0 1 {name=l_f8p_b lab=vdda}
T {fine 8: 18 fF within 0.1 mV in 1.5 ns at slow} 740 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 850 0 0 {name=MNf8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 1 {name=l_f8n_d lab=bf[4]}
C {lab_pin.sym} 980 850 0 0 {name=l_f8n_g lab=dn[11]}
C {lab_pin.sym} 1020 880 0 1 {name=l_f8n_s lab=vss}
C {lab_pin.sym} 1020 850 0 1 {name=l_f8n_b lab=vss}
