* ----------------------------------------------------------------------
* tdc.sp    Vernier TDC, 32 stages, sense-amplifier flops
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------
* Each stage is starved on its conversion edge only, so the reset edge runs fast.
* Both stage types differ between the lines, because a PMOS stage shared by both
* lines left the odd codes narrow and the even codes wide.
* Output drains carry 1 um^2 of extra area on each device for about 1.5 fF of tap wiring.

* NMOS-starved stage, start line
.subckt tdc_slow_n in out vbn VDD VSS
xn out  in  tail VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=1.244 as=0.244 pd=2.26  ps=2.26
xs tail vbn VSS  VSS sky130_fd_pr__nfet_01v8 w=6.64 l=0.5   ad=1.926 as=1.926 pd=13.86 ps=13.86  $ width ratio to the stop line sets the even codes
xp out  in  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=1.244 as=0.244 pd=2.26  ps=2.26
.ends tdc_slow_n

* NMOS-starved stage, stop line
.subckt tdc_fast_n in out vbn VDD VSS
xn out  in  tail VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=1.244 as=0.244 pd=2.26  ps=2.26
xs tail vbn VSS  VSS sky130_fd_pr__nfet_01v8 w=8    l=0.5   ad=2.32  as=2.32  pd=16.58 ps=16.58
xp out  in  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=1.244 as=0.244 pd=2.26  ps=2.26
.ends tdc_fast_n

* PMOS-starved stage, start line
.subckt tdc_slow_p in out vbp VDD VSS
xp out  in  tail VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15  ad=1.487 as=0.487 pd=3.94  ps=3.94
xs tail vbp VDD  VDD sky130_fd_pr__pfet_01v8 w=14.6 l=0.5   ad=4.234 as=4.234 pd=29.78 ps=29.78  $ width ratio to the stop line sets the odd codes
xn out  in  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=1.122 as=0.122 pd=1.42  ps=1.42
.ends tdc_slow_p

* PMOS-starved stage, stop line
.subckt tdc_fast_p in out vbp VDD VSS
xp out  in  tail VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15  ad=1.487 as=0.487 pd=3.94  ps=3.94
xs tail vbp VDD  VDD sky130_fd_pr__pfet_01v8 w=16   l=0.5   ad=4.64  as=4.64  pd=32.58 ps=32.58
xn out  in  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=1.122 as=0.122 pd=1.42  ps=1.42
.ends tdc_fast_p

* NMOS-starved offset stage
.subckt tdc_offset_n in out vbn VDD VSS
xn out  in  tail VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=1.244 as=0.244 pd=2.26 ps=2.26
xs tail vbn VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=0.5   ad=1.16  as=1.16  pd=8.58 ps=8.58  $ sets code 16 at coincident inputs
xp out  in  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=1.244 as=0.244 pd=2.26 ps=2.26
.ends tdc_offset_n

* inverting tap buffer, falling taps
.subckt tdc_tap_inv in out VDD VSS
xn out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp out in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tdc_tap_inv

* non-inverting tap buffer, rising taps
.subckt tdc_tap_buf in out VDD VSS
xn1 mid in  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 mid in  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 out mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 out mid VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tdc_tap_buf

* ----------------------------------------------------------------------
* Sense flops
* ----------------------------------------------------------------------
* NMOS StrongARM and set-reset latch
.subckt tdc_sense d clk ref q VDD VSS
xtail tail clk VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xin1  x1   d   tail VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xin2  x2   ref tail VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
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
xfg1 start0 fb_c    VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xfg2 start0 fb_c    VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58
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
xs0  start0 s0  vbn VDD VSS tdc_slow_n
xs1  s0     s1  vbp VDD VSS tdc_slow_p
xs2  s1     s2  vbn VDD VSS tdc_slow_n
xs3  s2     s3  vbp VDD VSS tdc_slow_p
xs4  s3     s4  vbn VDD VSS tdc_slow_n
xs5  s4     s5  vbp VDD VSS tdc_slow_p
xs6  s5     s6  vbn VDD VSS tdc_slow_n
xs7  s6     s7  vbp VDD VSS tdc_slow_p
xs8  s7     s8  vbn VDD VSS tdc_slow_n
xs9  s8     s9  vbp VDD VSS tdc_slow_p
xs10 s9     s10 vbn VDD VSS tdc_slow_n
xs11 s10    s11 vbp VDD VSS tdc_slow_p
xs12 s11    s12 vbn VDD VSS tdc_slow_n
xs13 s12    s13 vbp VDD VSS tdc_slow_p
xs14 s13    s14 vbn VDD VSS tdc_slow_n
xs15 s14    s15 vbp VDD VSS tdc_slow_p
xs16 s15    s16 vbn VDD VSS tdc_slow_n
xs17 s16    s17 vbp VDD VSS tdc_slow_p
xs18 s17    s18 vbn VDD VSS tdc_slow_n
xs19 s18    s19 vbp VDD VSS tdc_slow_p
xs20 s19    s20 vbn VDD VSS tdc_slow_n
xs21 s20    s21 vbp VDD VSS tdc_slow_p
xs22 s21    s22 vbn VDD VSS tdc_slow_n
xs23 s22    s23 vbp VDD VSS tdc_slow_p
xs24 s23    s24 vbn VDD VSS tdc_slow_n
xs25 s24    s25 vbp VDD VSS tdc_slow_p
xs26 s25    s26 vbn VDD VSS tdc_slow_n
xs27 s26    s27 vbp VDD VSS tdc_slow_p
xs28 s27    s28 vbn VDD VSS tdc_slow_n
xs29 s28    s29 vbp VDD VSS tdc_slow_p
xs30 s29    s30 vbn VDD VSS tdc_slow_n
xs31 s30    s31 vbp VDD VSS tdc_slow_p

* start line end load
xsd1 sd s31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xsd2 sd s31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* stop line
xf0  stop_i f0  vbn VDD VSS tdc_fast_n
xf1  f0     f1  vbp VDD VSS tdc_fast_p
xf2  f1     f2  vbn VDD VSS tdc_fast_n
xf3  f2     f3  vbp VDD VSS tdc_fast_p
xf4  f3     f4  vbn VDD VSS tdc_fast_n
xf5  f4     f5  vbp VDD VSS tdc_fast_p
xf6  f5     f6  vbn VDD VSS tdc_fast_n
xf7  f6     f7  vbp VDD VSS tdc_fast_p
xf8  f7     f8  vbn VDD VSS tdc_fast_n
xf9  f8     f9  vbp VDD VSS tdc_fast_p
xf10 f9     f10 vbn VDD VSS tdc_fast_n
xf11 f10    f11 vbp VDD VSS tdc_fast_p
xf12 f11    f12 vbn VDD VSS tdc_fast_n
xf13 f12    f13 vbp VDD VSS tdc_fast_p
xf14 f13    f14 vbn VDD VSS tdc_fast_n
xf15 f14    f15 vbp VDD VSS tdc_fast_p
xf16 f15    f16 vbn VDD VSS tdc_fast_n
xf17 f16    f17 vbp VDD VSS tdc_fast_p
xf18 f17    f18 vbn VDD VSS tdc_fast_n
xf19 f18    f19 vbp VDD VSS tdc_fast_p
xf20 f19    f20 vbn VDD VSS tdc_fast_n
xf21 f20    f21 vbp VDD VSS tdc_fast_p
xf22 f21    f22 vbn VDD VSS tdc_fast_n
xf23 f22    f23 vbp VDD VSS tdc_fast_p
xf24 f23    f24 vbn VDD VSS tdc_fast_n
xf25 f24    f25 vbp VDD VSS tdc_fast_p
xf26 f25    f26 vbn VDD VSS tdc_fast_n
xf27 f26    f27 vbp VDD VSS tdc_fast_p
xf28 f27    f28 vbn VDD VSS tdc_fast_n
xf29 f28    f29 vbp VDD VSS tdc_fast_p
xf30 f29    f30 vbn VDD VSS tdc_fast_n
xf31 f30    f31 vbp VDD VSS tdc_fast_p

* stop line end load
xfd1 fd f31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xfd2 fd f31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* tap buffers
* Both lines see the same buffer on every tap, and the flop loads and kickback stay off the lines.
* Even taps fall and odd taps rise, and every buffer output rises, so all flops are alike.
xbs0  s0  ds0  VDD VSS tdc_tap_inv
xbs1  s1  ds1  VDD VSS tdc_tap_buf
xbs2  s2  ds2  VDD VSS tdc_tap_inv
xbs3  s3  ds3  VDD VSS tdc_tap_buf
xbs4  s4  ds4  VDD VSS tdc_tap_inv
xbs5  s5  ds5  VDD VSS tdc_tap_buf
xbs6  s6  ds6  VDD VSS tdc_tap_inv
xbs7  s7  ds7  VDD VSS tdc_tap_buf
xbs8  s8  ds8  VDD VSS tdc_tap_inv
xbs9  s9  ds9  VDD VSS tdc_tap_buf
xbs10 s10 ds10 VDD VSS tdc_tap_inv
xbs11 s11 ds11 VDD VSS tdc_tap_buf
xbs12 s12 ds12 VDD VSS tdc_tap_inv
xbs13 s13 ds13 VDD VSS tdc_tap_buf
xbs14 s14 ds14 VDD VSS tdc_tap_inv
xbs15 s15 ds15 VDD VSS tdc_tap_buf
xbs16 s16 ds16 VDD VSS tdc_tap_inv
xbs17 s17 ds17 VDD VSS tdc_tap_buf
xbs18 s18 ds18 VDD VSS tdc_tap_inv
xbs19 s19 ds19 VDD VSS tdc_tap_buf
xbs20 s20 ds20 VDD VSS tdc_tap_inv
xbs21 s21 ds21 VDD VSS tdc_tap_buf
xbs22 s22 ds22 VDD VSS tdc_tap_inv
xbs23 s23 ds23 VDD VSS tdc_tap_buf
xbs24 s24 ds24 VDD VSS tdc_tap_inv
xbs25 s25 ds25 VDD VSS tdc_tap_buf
xbs26 s26 ds26 VDD VSS tdc_tap_inv
xbs27 s27 ds27 VDD VSS tdc_tap_buf
xbs28 s28 ds28 VDD VSS tdc_tap_inv
xbs29 s29 ds29 VDD VSS tdc_tap_buf
xbs30 s30 ds30 VDD VSS tdc_tap_inv
xbs31 s31 ds31 VDD VSS tdc_tap_buf

xbf0  f0  cf0  VDD VSS tdc_tap_inv
xbf1  f1  cf1  VDD VSS tdc_tap_buf
xbf2  f2  cf2  VDD VSS tdc_tap_inv
xbf3  f3  cf3  VDD VSS tdc_tap_buf
xbf4  f4  cf4  VDD VSS tdc_tap_inv
xbf5  f5  cf5  VDD VSS tdc_tap_buf
xbf6  f6  cf6  VDD VSS tdc_tap_inv
xbf7  f7  cf7  VDD VSS tdc_tap_buf
xbf8  f8  cf8  VDD VSS tdc_tap_inv
xbf9  f9  cf9  VDD VSS tdc_tap_buf
xbf10 f10 cf10 VDD VSS tdc_tap_inv
xbf11 f11 cf11 VDD VSS tdc_tap_buf
xbf12 f12 cf12 VDD VSS tdc_tap_inv
xbf13 f13 cf13 VDD VSS tdc_tap_buf
xbf14 f14 cf14 VDD VSS tdc_tap_inv
xbf15 f15 cf15 VDD VSS tdc_tap_buf
xbf16 f16 cf16 VDD VSS tdc_tap_inv
xbf17 f17 cf17 VDD VSS tdc_tap_buf
xbf18 f18 cf18 VDD VSS tdc_tap_inv
xbf19 f19 cf19 VDD VSS tdc_tap_buf
xbf20 f20 cf20 VDD VSS tdc_tap_inv
xbf21 f21 cf21 VDD VSS tdc_tap_buf
xbf22 f22 cf22 VDD VSS tdc_tap_inv
xbf23 f23 cf23 VDD VSS tdc_tap_buf
xbf24 f24 cf24 VDD VSS tdc_tap_inv
xbf25 f25 cf25 VDD VSS tdc_tap_buf
xbf26 f26 cf26 VDD VSS tdc_tap_inv
xbf27 f27 cf27 VDD VSS tdc_tap_buf
xbf28 f28 cf28 VDD VSS tdc_tap_inv
xbf29 f29 cf29 VDD VSS tdc_tap_buf
xbf30 f30 cf30 VDD VSS tdc_tap_inv
xbf31 f31 cf31 VDD VSS tdc_tap_buf

* sense flops
* tdc_q<k> is high when the start edge reached tap k before the stop edge.
xq0  ds0  cf0  ref tdc_q0  VDD VSS tdc_sense
xq1  ds1  cf1  ref tdc_q1  VDD VSS tdc_sense
xq2  ds2  cf2  ref tdc_q2  VDD VSS tdc_sense
xq3  ds3  cf3  ref tdc_q3  VDD VSS tdc_sense
xq4  ds4  cf4  ref tdc_q4  VDD VSS tdc_sense
xq5  ds5  cf5  ref tdc_q5  VDD VSS tdc_sense
xq6  ds6  cf6  ref tdc_q6  VDD VSS tdc_sense
xq7  ds7  cf7  ref tdc_q7  VDD VSS tdc_sense
xq8  ds8  cf8  ref tdc_q8  VDD VSS tdc_sense
xq9  ds9  cf9  ref tdc_q9  VDD VSS tdc_sense
xq10 ds10 cf10 ref tdc_q10 VDD VSS tdc_sense
xq11 ds11 cf11 ref tdc_q11 VDD VSS tdc_sense
xq12 ds12 cf12 ref tdc_q12 VDD VSS tdc_sense
xq13 ds13 cf13 ref tdc_q13 VDD VSS tdc_sense
xq14 ds14 cf14 ref tdc_q14 VDD VSS tdc_sense
xq15 ds15 cf15 ref tdc_q15 VDD VSS tdc_sense
xq16 ds16 cf16 ref tdc_q16 VDD VSS tdc_sense
xq17 ds17 cf17 ref tdc_q17 VDD VSS tdc_sense
xq18 ds18 cf18 ref tdc_q18 VDD VSS tdc_sense
xq19 ds19 cf19 ref tdc_q19 VDD VSS tdc_sense
xq20 ds20 cf20 ref tdc_q20 VDD VSS tdc_sense
xq21 ds21 cf21 ref tdc_q21 VDD VSS tdc_sense
xq22 ds22 cf22 ref tdc_q22 VDD VSS tdc_sense
xq23 ds23 cf23 ref tdc_q23 VDD VSS tdc_sense
xq24 ds24 cf24 ref tdc_q24 VDD VSS tdc_sense
xq25 ds25 cf25 ref tdc_q25 VDD VSS tdc_sense
xq26 ds26 cf26 ref tdc_q26 VDD VSS tdc_sense
xq27 ds27 cf27 ref tdc_q27 VDD VSS tdc_sense
xq28 ds28 cf28 ref tdc_q28 VDD VSS tdc_sense
xq29 ds29 cf29 ref tdc_q29 VDD VSS tdc_sense
xq30 ds30 cf30 ref tdc_q30 VDD VSS tdc_sense
xq31 ds31 cf31 ref tdc_q31 VDD VSS tdc_sense

.ends tdc
