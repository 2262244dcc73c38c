* whole converter between its bench sources and the sar logic in co-simulation;
* the deck adds the logic's d_cosim model, the level sources and the host writes

* supplies and reference pin, ramped from a cold start
vdd_src vdd_pin 0 pwl(0 0 1n {vdd})
rdd vdd_pin vdda 0.5
vss_src vss 0 0
vref_src vref_pin 0 pwl(0 0 1n {vref})
rref vref_pin vref 100

* inputs through 50 ohm, driven by the pass's level sources vlevel_p and vlevel_n
rinp level_p vinp 50
rinn level_n vinn 50

* clock of the logic alone, rising every 5 ns from 5 ns; no analog block sees it
vclock_control clock_control 0 0
a_clock clock_control clk_d clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[200e6 200e6] duty_cycle=0.5 init_phase=180 rise_delay=1p fall_delay=1p)

* reset, released between edges
vrst rst_a 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 11n 0 11.1n {vdd})

* logic inputs
a_in [rst_a] [rst_d] to_logic
.model to_logic adc_bridge(in_low=0.5 in_high=0.6 rise_delay=100p fall_delay=100p)

* comparator decisions, which the converter deck delays further by the routed capture path
a_decisions [cmp_p cmp_n ccmp_p ccmp_n] [cmp_pd cmp_nd ccmp_pd ccmp_nd] to_decisions
.model to_decisions adc_bridge(in_low=0.5 in_high=0.6 rise_delay=10p fall_delay=10p)

* sar logic
a_sar [clk_d rst_d cmp_pd cmp_nd ccmp_pd ccmp_nd cfg_we
+ cfg_addr4 cfg_addr3 cfg_addr2 cfg_addr1 cfg_addr0
+ cfg_data7 cfg_data6 cfg_data5 cfg_data4 cfg_data3 cfg_data2 cfg_data1 cfg_data0]
+ [track_d rechg_d range_hiz_d cclk_d csw5_d csw4_d csw3_d csw2_d csw1_d csw0_d clk_cmp_d
+ sp14 sp13 sp12 sp11 sp10 sp9 sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ fp6 fp5 fp4 fp3 fp2 fp1 fp0 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ ax6 ax5 ax4 ax3 ax2 ax1 ax0
+ do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 valid_d] null sar

* logic outputs into the blocks' own input inverters
a_out [track_d rechg_d range_hiz_d cclk_d csw5_d csw4_d csw3_d csw2_d csw1_d csw0_d clk_cmp_d
+ sp14 sp13 sp12 sp11 sp10 sp9 sp8 sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0
+ sn14 sn13 sn12 sn11 sn10 sn9 sn8 sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0
+ fp6 fp5 fp4 fp3 fp2 fp1 fp0 fn6 fn5 fn4 fn3 fn2 fn1 fn0
+ ax6 ax5 ax4 ax3 ax2 ax1 ax0]
+ [track rechg range_hiz cclk csw_5 csw_4 csw_3 csw_2 csw_1 csw_0 clk_cmp
+ seg_p_14 seg_p_13 seg_p_12 seg_p_11 seg_p_10 seg_p_9 seg_p_8 seg_p_7 seg_p_6 seg_p_5 seg_p_4 seg_p_3 seg_p_2 seg_p_1 seg_p_0
+ seg_n_14 seg_n_13 seg_n_12 seg_n_11 seg_n_10 seg_n_9 seg_n_8 seg_n_7 seg_n_6 seg_n_5 seg_n_4 seg_n_3 seg_n_2 seg_n_1 seg_n_0
+ fine_p_6 fine_p_5 fine_p_4 fine_p_3 fine_p_2 fine_p_1 fine_p_0
+ fine_n_6 fine_n_5 fine_n_4 fine_n_3 fine_n_2 fine_n_1 fine_n_0
+ aux_6 aux_5 aux_4 aux_3 aux_2 aux_1 aux_0] to_blocks
.model to_blocks dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* output code for the bench's own reading only
a_code [do9 do8 do7 do6 do5 do4 do3 do2 do1 do0 valid_d]
+ [dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 valid] to_reader
.model to_reader dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
bcode code 0 v=v(dout_0)+2*v(dout_1)+4*v(dout_2)+8*v(dout_3)+16*v(dout_4)+32*v(dout_5)
+ +64*v(dout_6)+128*v(dout_7)+256*v(dout_8)+512*v(dout_9)
bcoarse coarse 0 v=(v(seg_n_0)+v(seg_n_1)+v(seg_n_2)+v(seg_n_3)+v(seg_n_4)+v(seg_n_5)+v(seg_n_6)
+ +v(seg_n_7)+v(seg_n_8)+v(seg_n_9)+v(seg_n_10)+v(seg_n_11)+v(seg_n_12)+v(seg_n_13)+v(seg_n_14))/{vdd}
bfine_n fine_n 0 v=(64*v(fine_n_6)+32*v(fine_n_5)+16*v(fine_n_4)+8*v(fine_n_3)+4*v(fine_n_2)+2*v(fine_n_1)+v(fine_n_0))/{vdd}
bfine_p fine_p 0 v=(64*v(fine_p_6)+32*v(fine_p_5)+16*v(fine_p_4)+8*v(fine_p_3)+4*v(fine_p_2)+2*v(fine_p_1)+v(fine_p_0))/{vdd}
* rises with the last fine raise of a conversion, on either side
bfine_last fine_last 0 v=(v(fine_n_0)+v(fine_p_0))/{vdd}

* comparator outputs load a logic input and its wire
ccmp_p cmp_p 0 2f
ccmp_n cmp_n 0 2f
cccmp_p ccmp_p 0 2f
cccmp_n ccmp_n 0 2f

xadc vinp vinn vref vdda vss track rechg range_hiz cclk
+ csw_5 csw_4 csw_3 csw_2 csw_1 csw_0
+ clk_cmp
+ seg_p_14 seg_p_13 seg_p_12 seg_p_11 seg_p_10 seg_p_9 seg_p_8 seg_p_7 seg_p_6 seg_p_5 seg_p_4 seg_p_3 seg_p_2 seg_p_1 seg_p_0
+ seg_n_14 seg_n_13 seg_n_12 seg_n_11 seg_n_10 seg_n_9 seg_n_8 seg_n_7 seg_n_6 seg_n_5 seg_n_4 seg_n_3 seg_n_2 seg_n_1 seg_n_0
+ fine_p_6 fine_p_5 fine_p_4 fine_p_3 fine_p_2 fine_p_1 fine_p_0
+ fine_n_6 fine_n_5 fine_n_4 fine_n_3 fine_n_2 fine_n_1 fine_n_0
+ aux_6 aux_5 aux_4 aux_3 aux_2 aux_1 aux_0
+ cmp_p cmp_n ccmp_p ccmp_n adc_top
