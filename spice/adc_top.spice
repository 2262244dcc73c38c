.subckt adc_top vinp vinn vref vdda vss track rechg range_hiz cclk
+ csw[5] csw[4] csw[3] csw[2] csw[1] csw[0]
+ clk_cmp
+ seg_p[14] seg_p[13] seg_p[12] seg_p[11] seg_p[10] seg_p[9] seg_p[8] seg_p[7] seg_p[6] seg_p[5] seg_p[4] seg_p[3] seg_p[2] seg_p[1] seg_p[0]
+ seg_n[14] seg_n[13] seg_n[12] seg_n[11] seg_n[10] seg_n[9] seg_n[8] seg_n[7] seg_n[6] seg_n[5] seg_n[4] seg_n[3] seg_n[2] seg_n[1] seg_n[0]
+ fine_p[6] fine_p[5] fine_p[4] fine_p[3] fine_p[2] fine_p[1] fine_p[0]
+ fine_n[6] fine_n[5] fine_n[4] fine_n[3] fine_n[2] fine_n[1] fine_n[0]
+ aux[6] aux[5] aux[4] aux[3] aux[2] aux[1] aux[0]
+ cmp_p cmp_n ccmp_p ccmp_n

* sampling
xboot_p vinp track gate_p top_p vdda vss bootstrap_switch
xboot_n vinn track gate_n top_n vdda vss bootstrap_switch

* main and aux dacs
xdac_p top_p vinp gate_p vres
+ seg_p[14] seg_p[13] seg_p[12] seg_p[11] seg_p[10] seg_p[9] seg_p[8] seg_p[7] seg_p[6] seg_p[5] seg_p[4] seg_p[3] seg_p[2] seg_p[1] seg_p[0]
+ fine_p[6] fine_p[5] fine_p[4] fine_p[3] fine_p[2] fine_p[1] fine_p[0]
+ aux[6] aux[5] aux[4] aux[3] aux[2] aux[1] aux[0]
+ range_hiz vdda vss cdac_side
xdac_n top_n vinn gate_n vres
+ seg_n[14] seg_n[13] seg_n[12] seg_n[11] seg_n[10] seg_n[9] seg_n[8] seg_n[7] seg_n[6] seg_n[5] seg_n[4] seg_n[3] seg_n[2] seg_n[1] seg_n[0]
+ fine_n[6] fine_n[5] fine_n[4] fine_n[3] fine_n[2] fine_n[1] fine_n[0]
+ aux[6] aux[5] aux[4] aux[3] aux[2] aux[1] aux[0]
+ range_hiz vdda vss cdac_side

* coarse search
xcoarse vinp vinn gate_p gate_n vres cclk
+ csw[5] csw[4] csw[3] csw[2] csw[1] csw[0]
+ range_hiz ccmp_p ccmp_n vdda vss coarse_quantizer

* reference reservoir
xres vref vres rechg vdda vss reservoir

* main comparator
xcmp top_p top_n clk_cmp cmp_p cmp_n vdda vss strongarm

.ends adc_top
