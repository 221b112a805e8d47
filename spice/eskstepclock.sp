* ----------------------------------------------------------------------
* eskstepclock.sp    Analog top of the PLL with the coil
* ----------------------------------------------------------------------
* Supplies are avdd and avss because ngspice replaces a node named like the
* parameter vdd past the 100th node of an instance line.
.subckt eskstepclock ref_in clk_out mon_clk fb_clk ref_clk tank_p tank_n tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8
+ tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 tdc_q16 tdc_q17 tdc_q18 tdc_q19 tdc_q20
+ tdc_q21 tdc_q22 tdc_q23 tdc_q24 tdc_q25 tdc_q26 tdc_q27 tdc_q28 tdc_q29 tdc_q30 tdc_q31 fine0 fine1
+ fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16
+ fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44
+ fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58
+ fine59 fine60 fine61 fine62 fine63 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 tail0
+ tail1 tail2 tail3 dco_en bias_en div_hold mon_en dither0 dither1 dither2 duty_code0 duty_code1
+ duty_code2 duty_code3 duty_code4 duty_code5 duty_code6 duty_int duty_chop duty_cmp avdd avss

* coil outside the cells
xcoil coil_p coil_n avss coil_pi

* oscillator and fine-bank drivers
xdco coil_p coil_n tank_p tank_n fine_sd0 fine_sd1 fine_sd2 fine_sd3 fine_sd4 fine_sd5 fine_sd6 fine_sd7 fine_sd8 fine_sd9 fine_sd10
+ fine_sd11 fine_sd12 fine_sd13 fine_sd14 fine_sd15 fine_sd16 fine_sd17 fine_sd18 fine_sd19 fine_sd20
+ fine_sd21 fine_sd22 fine_sd23 fine_sd24 fine_sd25 fine_sd26 fine_sd27 fine_sd28 fine_sd29 fine_sd30
+ fine_sd31 fine_sd32 fine_sd33 fine_sd34 fine_sd35 fine_sd36 fine_sd37 fine_sd38 fine_sd39 fine_sd40
+ fine_sd41 fine_sd42 fine_sd43 fine_sd44 fine_sd45 fine_sd46 fine_sd47 fine_sd48 fine_sd49 fine_sd50
+ fine_sd51 fine_sd52 fine_sd53 fine_sd54 fine_sd55 fine_sd56 fine_sd57 fine_sd58 fine_sd59 fine_sd60
+ fine_sd61 fine_sd62 fine_sd63
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 tail0 tail1 tail2 tail3 dco_en ibias avdd avss dco
xfine_driver fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+ fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42
+ fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56
+ fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine_sd0 fine_sd1 fine_sd2 fine_sd3 fine_sd4 fine_sd5 fine_sd6 fine_sd7 fine_sd8 fine_sd9 fine_sd10
+ fine_sd11 fine_sd12 fine_sd13 fine_sd14 fine_sd15 fine_sd16 fine_sd17 fine_sd18 fine_sd19 fine_sd20
+ fine_sd21 fine_sd22 fine_sd23 fine_sd24 fine_sd25 fine_sd26 fine_sd27 fine_sd28 fine_sd29 fine_sd30
+ fine_sd31 fine_sd32 fine_sd33 fine_sd34 fine_sd35 fine_sd36 fine_sd37 fine_sd38 fine_sd39 fine_sd40
+ fine_sd41 fine_sd42 fine_sd43 fine_sd44 fine_sd45 fine_sd46 fine_sd47 fine_sd48 fine_sd49 fine_sd50
+ fine_sd51 fine_sd52 fine_sd53 fine_sd54 fine_sd55 fine_sd56 fine_sd57 fine_sd58 fine_sd59 fine_sd60
+ fine_sd61 fine_sd62 fine_sd63 avdd avss dco_fine_driver

* buffers and dividers
xbuffer tank_p tank_n fbk_p fbk_n out_p out_n avdd avss dco_buffer
xdiv2 fbk_p fbk_n div_hold d2 avdd avss div2_tspc
xdiv16 d2 div_hold fb_clk avdd avss div16
xout_div2 out_p out_n mon_en clk_out mon_clk avdd avss out_div2

* reference and phase detector
xref_buffer ref_in ref_clk avdd avss ref_buffer
xtdc ref_clk fb_clk dither0 dither1 dither2 tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12
+ tdc_q13 tdc_q14 tdc_q15 tdc_q16 tdc_q17 tdc_q18 tdc_q19 tdc_q20 tdc_q21 tdc_q22 tdc_q23 tdc_q24
+ tdc_q25 tdc_q26 tdc_q27 tdc_q28 tdc_q29 tdc_q30 tdc_q31 vbn vbp avdd avss tdc

* bias and duty monitor
xbias bias_en ibias vbn vbp iduty avdd avss bias
xduty clk_out duty_code0 duty_code1 duty_code2 duty_code3 duty_code4 duty_code5 duty_code6 duty_int duty_chop duty_cmp iduty avdd avss duty_detector

.ends
