* ----------------------------------------------------------------------
* tdc.sp    Vernier TDC, 32 stages, sense-amplifier flops
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------
* A stage is an NMOS-starved inverter, tapped at its output, and a plain inverter.
* Every tap is a starved falling edge, so all codes follow one corner trend. Alternating
* NMOS- and PMOS-starved taps drifted apart at ff_cold and split odd from even codes.
* The plain inverter is the same in both lines, so it adds no step.
* Tap drains carry 1 um^2 of extra area on each device for about 1.5 fF of tap wiring.

* start line stage
.subckt tdc_slow in out tap vbn VDD VSS
xn  tap  in  tail VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15  ad=1.487 as=0.487 pd=3.94  ps=3.94
xs  tail vbn VSS  VSS sky130_fd_pr__nfet_01v8 w=11.8 l=0.5   ad=3.422 as=3.422 pd=24.18 ps=24.18  $ width ratio to the stop line sets the step
xp  tap  in  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=1.244 as=0.244 pd=2.26  ps=2.26
xin out  tap VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xip out  tap VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
.ends tdc_slow

* stop line stage
.subckt tdc_fast in out tap vbn VDD VSS
xn  tap  in  tail VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15  ad=1.487 as=0.487 pd=3.94  ps=3.94
xs  tail vbn VSS  VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.5   ad=4.176 as=4.176 pd=29.38 ps=29.38
xp  tap  in  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=1.244 as=0.244 pd=2.26  ps=2.26
xin out  tap VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26
xip out  tap VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94  ps=3.94
.ends tdc_fast

* NMOS-starved offset stage
.subckt tdc_offset_n in out vbn VDD VSS
xn out  in  tail VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=1.244 as=0.244 pd=2.26 ps=2.26
xs tail vbn VSS  VSS sky130_fd_pr__nfet_01v8 w=3    l=0.5   ad=0.87  as=0.87  pd=6.58 ps=6.58  $ sets code 16 at coincident inputs
xp out  in  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=1.244 as=0.244 pd=2.26 ps=2.26
.ends tdc_offset_n

* tap buffer
.subckt tdc_tap in out VDD VSS
xn out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice the minimum, against delay mismatch between taps
xp out in VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends tdc_tap

* ----------------------------------------------------------------------
* Sense flops
* ----------------------------------------------------------------------
* NMOS StrongARM and set-reset latch
.subckt tdc_sense d clk ref q VDD VSS
xtail tail clk VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xin1  x1   d   tail VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ wide pair, because its offset over the input slope is a fraction of a step
xin2  x2   ref tail VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58
xn1   sb   rb  x1   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2   rb   sb  x2   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1   sb   rb  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2   rb   sb  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre1 sb   clk VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre2 rb   clk VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xset  q    sb  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xrst  qb   rb  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xl1   q    qb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long so that xset and xrst can flip the latch
xl2   q    qb  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xl3   qb   q   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5   ad=0.122 as=0.122 pd=1.42 ps=1.42
xl4   qb   q   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tdc_sense

* ----------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------
.subckt tdc ref_clk fb_clk dither0 dither1 dither2 tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 tdc_q16 tdc_q17 tdc_q18 tdc_q19 tdc_q20 tdc_q21 tdc_q22 tdc_q23 tdc_q24 tdc_q25 tdc_q26 tdc_q27 tdc_q28 tdc_q29 tdc_q30 tdc_q31 vbn vbp VDD VSS

* input buffers
xfa1 fb_a   fb_clk  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
xfa2 fb_a   fb_clk  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58
xfb1 fb_b   fb_a    VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xfb2 fb_b   fb_a    VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58
xfe1 fb_c   fb_b    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ unstarved delay that tracks the flop decision time
xfe2 fb_c   fb_b    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xfh1 fb_d   fb_c    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ with xfe, holds code 16 over corners against the flop's slower decision when hot
xfh2 fb_d   fb_c    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xfi1 fb_e   fb_d    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xfi2 fb_e   fb_d    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xfg1 start0 fb_e    VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xfg2 start0 fb_e    VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58
xra1 ref_a  ref_clk VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drive strength sets the dither step
xra2 ref_a  ref_clk VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58
xrb1 ref_b  ref_a   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xrb2 ref_b  ref_a   VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58

* dither trim, binary switched loads on ref_a
xd0s ref_a dither0 dc0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one unit, about 1/8 of a step
xd0c VSS   dc0     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15     ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1s ref_a dither1 dc1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1c VSS   dc1     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2s ref_a dither2 dc2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2c VSS   dc2     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference offset delay
xo1 ref_b stop_o vbn VDD VSS tdc_offset_n

* stop line driver
xo2n stop_i stop_o VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xo2p stop_i stop_o VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94

* comparator reference at 2/3 of the supply
xrr1 VDD  ref  VSS     sky130_fd_pr__res_high_po w=0.35 l=21
xrr2 ref  rmid VSS     sky130_fd_pr__res_high_po w=0.35 l=21
xrr3 rmid VSS  VSS     sky130_fd_pr__res_high_po w=0.35 l=21
xcr  VSS  ref  VSS VSS sky130_fd_pr__nfet_01v8   w=10   l=10  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 0.85 pF against flop kickback

* start line
xs0  start0 s0   ts0   vbn VDD VSS tdc_slow
xs1  s0     s1   ts1   vbn VDD VSS tdc_slow
xs2  s1     s2   ts2   vbn VDD VSS tdc_slow
xs3  s2     s3   ts3   vbn VDD VSS tdc_slow
xs4  s3     s4   ts4   vbn VDD VSS tdc_slow
xs5  s4     s5   ts5   vbn VDD VSS tdc_slow
xs6  s5     s6   ts6   vbn VDD VSS tdc_slow
xs7  s6     s7   ts7   vbn VDD VSS tdc_slow
xs8  s7     s8   ts8   vbn VDD VSS tdc_slow
xs9  s8     s9   ts9   vbn VDD VSS tdc_slow
xs10 s9     s10  ts10  vbn VDD VSS tdc_slow
xs11 s10    s11  ts11  vbn VDD VSS tdc_slow
xs12 s11    s12  ts12  vbn VDD VSS tdc_slow
xs13 s12    s13  ts13  vbn VDD VSS tdc_slow
xs14 s13    s14  ts14  vbn VDD VSS tdc_slow
xs15 s14    s15  ts15  vbn VDD VSS tdc_slow
xs16 s15    s16  ts16  vbn VDD VSS tdc_slow
xs17 s16    s17  ts17  vbn VDD VSS tdc_slow
xs18 s17    s18  ts18  vbn VDD VSS tdc_slow
xs19 s18    s19  ts19  vbn VDD VSS tdc_slow
xs20 s19    s20  ts20  vbn VDD VSS tdc_slow
xs21 s20    s21  ts21  vbn VDD VSS tdc_slow
xs22 s21    s22  ts22  vbn VDD VSS tdc_slow
xs23 s22    s23  ts23  vbn VDD VSS tdc_slow
xs24 s23    s24  ts24  vbn VDD VSS tdc_slow
xs25 s24    s25  ts25  vbn VDD VSS tdc_slow
xs26 s25    s26  ts26  vbn VDD VSS tdc_slow
xs27 s26    s27  ts27  vbn VDD VSS tdc_slow
xs28 s27    s28  ts28  vbn VDD VSS tdc_slow
xs29 s28    s29  ts29  vbn VDD VSS tdc_slow
xs30 s29    s30  ts30  vbn VDD VSS tdc_slow
xs31 s30    s31  ts31  vbn VDD VSS tdc_slow

* start line end load
xsd1 sd s31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsd2 sd s31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* stop line
xf0  stop_i f0   tf0   vbn VDD VSS tdc_fast
xf1  f0     f1   tf1   vbn VDD VSS tdc_fast
xf2  f1     f2   tf2   vbn VDD VSS tdc_fast
xf3  f2     f3   tf3   vbn VDD VSS tdc_fast
xf4  f3     f4   tf4   vbn VDD VSS tdc_fast
xf5  f4     f5   tf5   vbn VDD VSS tdc_fast
xf6  f5     f6   tf6   vbn VDD VSS tdc_fast
xf7  f6     f7   tf7   vbn VDD VSS tdc_fast
xf8  f7     f8   tf8   vbn VDD VSS tdc_fast
xf9  f8     f9   tf9   vbn VDD VSS tdc_fast
xf10 f9     f10  tf10  vbn VDD VSS tdc_fast
xf11 f10    f11  tf11  vbn VDD VSS tdc_fast
xf12 f11    f12  tf12  vbn VDD VSS tdc_fast
xf13 f12    f13  tf13  vbn VDD VSS tdc_fast
xf14 f13    f14  tf14  vbn VDD VSS tdc_fast
xf15 f14    f15  tf15  vbn VDD VSS tdc_fast
xf16 f15    f16  tf16  vbn VDD VSS tdc_fast
xf17 f16    f17  tf17  vbn VDD VSS tdc_fast
xf18 f17    f18  tf18  vbn VDD VSS tdc_fast
xf19 f18    f19  tf19  vbn VDD VSS tdc_fast
xf20 f19    f20  tf20  vbn VDD VSS tdc_fast
xf21 f20    f21  tf21  vbn VDD VSS tdc_fast
xf22 f21    f22  tf22  vbn VDD VSS tdc_fast
xf23 f22    f23  tf23  vbn VDD VSS tdc_fast
xf24 f23    f24  tf24  vbn VDD VSS tdc_fast
xf25 f24    f25  tf25  vbn VDD VSS tdc_fast
xf26 f25    f26  tf26  vbn VDD VSS tdc_fast
xf27 f26    f27  tf27  vbn VDD VSS tdc_fast
xf28 f27    f28  tf28  vbn VDD VSS tdc_fast
xf29 f28    f29  tf29  vbn VDD VSS tdc_fast
xf30 f29    f30  tf30  vbn VDD VSS tdc_fast
xf31 f30    f31  tf31  vbn VDD VSS tdc_fast

* stop line end load
xfd1 fd f31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xfd2 fd f31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* tap buffers
* Every tap of both lines drives an identical inverting buffer, and the flop loads and kickback
* stay off the lines. Every buffer output rises, so all flops are alike.
xbs0  ts0   ds0   VDD VSS tdc_tap
xbs1  ts1   ds1   VDD VSS tdc_tap
xbs2  ts2   ds2   VDD VSS tdc_tap
xbs3  ts3   ds3   VDD VSS tdc_tap
xbs4  ts4   ds4   VDD VSS tdc_tap
xbs5  ts5   ds5   VDD VSS tdc_tap
xbs6  ts6   ds6   VDD VSS tdc_tap
xbs7  ts7   ds7   VDD VSS tdc_tap
xbs8  ts8   ds8   VDD VSS tdc_tap
xbs9  ts9   ds9   VDD VSS tdc_tap
xbs10 ts10  ds10  VDD VSS tdc_tap
xbs11 ts11  ds11  VDD VSS tdc_tap
xbs12 ts12  ds12  VDD VSS tdc_tap
xbs13 ts13  ds13  VDD VSS tdc_tap
xbs14 ts14  ds14  VDD VSS tdc_tap
xbs15 ts15  ds15  VDD VSS tdc_tap
xbs16 ts16  ds16  VDD VSS tdc_tap
xbs17 ts17  ds17  VDD VSS tdc_tap
xbs18 ts18  ds18  VDD VSS tdc_tap
xbs19 ts19  ds19  VDD VSS tdc_tap
xbs20 ts20  ds20  VDD VSS tdc_tap
xbs21 ts21  ds21  VDD VSS tdc_tap
xbs22 ts22  ds22  VDD VSS tdc_tap
xbs23 ts23  ds23  VDD VSS tdc_tap
xbs24 ts24  ds24  VDD VSS tdc_tap
xbs25 ts25  ds25  VDD VSS tdc_tap
xbs26 ts26  ds26  VDD VSS tdc_tap
xbs27 ts27  ds27  VDD VSS tdc_tap
xbs28 ts28  ds28  VDD VSS tdc_tap
xbs29 ts29  ds29  VDD VSS tdc_tap
xbs30 ts30  ds30  VDD VSS tdc_tap
xbs31 ts31  ds31  VDD VSS tdc_tap

xbf0  tf0   cf0   VDD VSS tdc_tap
xbf1  tf1   cf1   VDD VSS tdc_tap
xbf2  tf2   cf2   VDD VSS tdc_tap
xbf3  tf3   cf3   VDD VSS tdc_tap
xbf4  tf4   cf4   VDD VSS tdc_tap
xbf5  tf5   cf5   VDD VSS tdc_tap
xbf6  tf6   cf6   VDD VSS tdc_tap
xbf7  tf7   cf7   VDD VSS tdc_tap
xbf8  tf8   cf8   VDD VSS tdc_tap
xbf9  tf9   cf9   VDD VSS tdc_tap
xbf10 tf10  cf10  VDD VSS tdc_tap
xbf11 tf11  cf11  VDD VSS tdc_tap
xbf12 tf12  cf12  VDD VSS tdc_tap
xbf13 tf13  cf13  VDD VSS tdc_tap
xbf14 tf14  cf14  VDD VSS tdc_tap
xbf15 tf15  cf15  VDD VSS tdc_tap
xbf16 tf16  cf16  VDD VSS tdc_tap
xbf17 tf17  cf17  VDD VSS tdc_tap
xbf18 tf18  cf18  VDD VSS tdc_tap
xbf19 tf19  cf19  VDD VSS tdc_tap
xbf20 tf20  cf20  VDD VSS tdc_tap
xbf21 tf21  cf21  VDD VSS tdc_tap
xbf22 tf22  cf22  VDD VSS tdc_tap
xbf23 tf23  cf23  VDD VSS tdc_tap
xbf24 tf24  cf24  VDD VSS tdc_tap
xbf25 tf25  cf25  VDD VSS tdc_tap
xbf26 tf26  cf26  VDD VSS tdc_tap
xbf27 tf27  cf27  VDD VSS tdc_tap
xbf28 tf28  cf28  VDD VSS tdc_tap
xbf29 tf29  cf29  VDD VSS tdc_tap
xbf30 tf30  cf30  VDD VSS tdc_tap
xbf31 tf31  cf31  VDD VSS tdc_tap

* sense flops
* tdc_q<k> is high when the start edge reached tap k before the stop edge.
xq0  ds0   cf0   ref tdc_q0   VDD VSS tdc_sense
xq1  ds1   cf1   ref tdc_q1   VDD VSS tdc_sense
xq2  ds2   cf2   ref tdc_q2   VDD VSS tdc_sense
xq3  ds3   cf3   ref tdc_q3   VDD VSS tdc_sense
xq4  ds4   cf4   ref tdc_q4   VDD VSS tdc_sense
xq5  ds5   cf5   ref tdc_q5   VDD VSS tdc_sense
xq6  ds6   cf6   ref tdc_q6   VDD VSS tdc_sense
xq7  ds7   cf7   ref tdc_q7   VDD VSS tdc_sense
xq8  ds8   cf8   ref tdc_q8   VDD VSS tdc_sense
xq9  ds9   cf9   ref tdc_q9   VDD VSS tdc_sense
xq10 ds10  cf10  ref tdc_q10  VDD VSS tdc_sense
xq11 ds11  cf11  ref tdc_q11  VDD VSS tdc_sense
xq12 ds12  cf12  ref tdc_q12  VDD VSS tdc_sense
xq13 ds13  cf13  ref tdc_q13  VDD VSS tdc_sense
xq14 ds14  cf14  ref tdc_q14  VDD VSS tdc_sense
xq15 ds15  cf15  ref tdc_q15  VDD VSS tdc_sense
xq16 ds16  cf16  ref tdc_q16  VDD VSS tdc_sense
xq17 ds17  cf17  ref tdc_q17  VDD VSS tdc_sense
xq18 ds18  cf18  ref tdc_q18  VDD VSS tdc_sense
xq19 ds19  cf19  ref tdc_q19  VDD VSS tdc_sense
xq20 ds20  cf20  ref tdc_q20  VDD VSS tdc_sense
xq21 ds21  cf21  ref tdc_q21  VDD VSS tdc_sense
xq22 ds22  cf22  ref tdc_q22  VDD VSS tdc_sense
xq23 ds23  cf23  ref tdc_q23  VDD VSS tdc_sense
xq24 ds24  cf24  ref tdc_q24  VDD VSS tdc_sense
xq25 ds25  cf25  ref tdc_q25  VDD VSS tdc_sense
xq26 ds26  cf26  ref tdc_q26  VDD VSS tdc_sense
xq27 ds27  cf27  ref tdc_q27  VDD VSS tdc_sense
xq28 ds28  cf28  ref tdc_q28  VDD VSS tdc_sense
xq29 ds29  cf29  ref tdc_q29  VDD VSS tdc_sense
xq30 ds30  cf30  ref tdc_q30  VDD VSS tdc_sense
xq31 ds31  cf31  ref tdc_q31  VDD VSS tdc_sense

.ends tdc
