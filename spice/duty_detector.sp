* ----------------------------------------------------------------------
* duty_detector.sp    Switched-current duty detector with StrongARM
* ----------------------------------------------------------------------
.subckt duty_detector clk_out duty_code0 duty_code1 duty_code2 duty_code3 duty_code4 duty_code5
+ duty_code6 duty_int duty_chop duty_cmp iduty VDD VSS

* The clock is steered into int_a while high and into int_b while low, and
* the ratio DAC adds DC currents, so int_a and int_b end a window level when
* the duty equals 40% + code x 0.15625%. A comparison of the two MIM
* capacitors, which both start at VDD, gives the sign.

* ----------------------------------------------------------------------
* Current references
* ----------------------------------------------------------------------

* unit mirror device w=0.5 l=1, 31.25 nA, weak inversion at about 0.52 V
xdiode  iduty iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=320 mult=320 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steered current, 20 uA
xsteer  steer_tail iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=640 mult=640 ad=0.145 as=0.145 pd=1.58 ps=1.58

* 10 uA into a strong-inversion line for the amplifier tails
xbsink  bias_pgate iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=320 mult=320 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbpd    bias_pgate bias_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpm    bias_ngate bias_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnd    bias_ngate bias_ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------
* Clock attenuator and threshold reference
* ----------------------------------------------------------------------

* The attenuator halves the swing about 1.2 V, so the first pair switches
* fully while its tail moves little. The reference is the same network with
* 6 kohm split into 12 kohm to each rail, so clock_att equals clock_ref
* exactly when clk_out crosses VDD/2, whatever the resistor corner.

* attenuator, 6 kohm in, 7.2 kohm up, 36 kohm down
xratt1  clk_out clock_att VSS sky130_fd_pr__res_high_po_0p69 l=10.63
xratt2  VDD clock_att VSS sky130_fd_pr__res_high_po_0p69 l=13.07
xratt3  clock_att VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.09

* reference
xrref1  VDD ref_upper VSS sky130_fd_pr__res_high_po_0p69 l=10.63
xrref2  ref_upper clock_ref VSS sky130_fd_pr__res_high_po_0p69 l=10.63
xrref3  clock_ref ref_lower VSS sky130_fd_pr__res_high_po_0p69 l=10.63
xrref4  ref_lower VSS VSS sky130_fd_pr__res_high_po_0p69 l=10.63
xrref5  VDD clock_ref VSS sky130_fd_pr__res_high_po_0p69 l=13.07
xrref6  clock_ref VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.09

* reference bypass, 200 fF against tail kick-back
xcref   clock_ref VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clk_out wire from the spine tap, 3 fF
xwclk   clk_out VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* ----------------------------------------------------------------------
* Clock amplifier
* ----------------------------------------------------------------------

* first stage, 150 uA, 2.4 kohm loads give 0.36 V and 1.5 kohm shifts the top to 1.575 V
xa1p    amp1_out_b clock_att amp1_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1n    amp1_out clock_ref amp1_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1t    amp1_tail bias_ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra1p   amp1_top amp1_out_b VSS sky130_fd_pr__res_high_po_0p69 l=3.3
xra1n   amp1_top amp1_out VSS sky130_fd_pr__res_high_po_0p69 l=3.3
xra1t   VDD amp1_top VSS sky130_fd_pr__res_high_po_0p69 l=1.47

* Stage one alone leaves about a point of duty error, because its tail
* follows the single-ended input up fast and down slowly and the output
* common mode differs between the two edges. The fully differential
* second stage rejects most of that common mode.
xa2p    steer_high amp1_out_b amp2_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2n    steer_low amp1_out amp2_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2t    amp2_tail bias_ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra2p   amp2_top steer_high VSS sky130_fd_pr__res_high_po_0p69 l=3.3
xra2n   amp2_top steer_low VSS sky130_fd_pr__res_high_po_0p69 l=3.3
xra2t   VDD amp2_top VSS sky130_fd_pr__res_high_po_0p69 l=1.47

* wire to the steering pair, 2 fF each
xwsh    steer_high VSS sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8
xwsl    steer_low VSS sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8

* ----------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------

* steering pair, small so that the common source follows its gates
xsta    int_a steer_high steer_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstb    int_b steer_low steer_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 4 pF a side, a 160 ns window drops the common mode by about 0.5 V
xcia    int_a VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 m=4
xcib    int_b VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 m=4

* Reset needs both duty_int and its delayed copy low, so it releases on the
* rising edge itself and the window holds a whole number of clock cycles,
* while the caps are held for the comparator until the delay has passed.
xrsa1   reset_a duty_int VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsa2   int_a int_late reset_a VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsb1   reset_b duty_int VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsb2   int_b int_late reset_b VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------
* Ratio DAC
* ----------------------------------------------------------------------

* bit k sinks 2^k units from int_b when set and from int_a when clear,
* and one more unit always loads int_a, so int_a carries (128 - code) units
xdac0   dac0 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac1   dac1 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=2 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac2   dac2 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=4 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac3   dac3 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=8 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac4   dac4 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=16 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac5   dac5 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=32 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac6   dac6 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdacx   int_a iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit switches, l=0.3 for low leakage at 125 C
xdb0    int_b duty_code0 dac0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda0    int_a code0_b dac0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb1    int_b duty_code1 dac1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda1    int_a code1_b dac1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb2    int_b duty_code2 dac2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda2    int_a code2_b dac2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb3    int_b duty_code3 dac3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda3    int_a code3_b dac3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb4    int_b duty_code4 dac4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda4    int_a code4_b dac4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb5    int_b duty_code5 dac5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda5    int_a code5_b dac5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb6    int_b duty_code6 dac6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda6    int_a code6_b dac6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code inverters
xci0n   code0_b duty_code0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xci0p   code0_b duty_code0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xci1n   code1_b duty_code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xci1p   code1_b duty_code1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xci2n   code2_b duty_code2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xci2p   code2_b duty_code2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xci3n   code3_b duty_code3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xci3p   code3_b duty_code3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xci4n   code4_b duty_code4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xci4p   code4_b duty_code4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xci5n   code5_b duty_code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xci5p   code5_b duty_code5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xci6n   code6_b duty_code6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xci6p   code6_b duty_code6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------
* Window timing
* ----------------------------------------------------------------------

* strobe, the comparator evaluates while duty_int is low
xstn    strobe duty_int VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstp    strobe duty_int VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset delay, 58 kohm and 35 fF hold the caps about 1.5 ns past the strobe
xdl1n   int_inv duty_int VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl1p   int_inv duty_int VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdl    int_inv int_slow VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
xcdl    int_slow VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xdl2n   int_late int_slow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2p   int_late int_slow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------
* Chopped StrongARM comparator
* ----------------------------------------------------------------------

* chop inverter
xchn    chop_b duty_chop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchp    chop_b duty_chop VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input swap, PMOS alone since both caps stay above 1.1 V
xswap1  cmp_inp duty_chop int_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswap2  cmp_inp chop_b int_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswap3  cmp_inn duty_chop int_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswap4  cmp_inn chop_b int_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input wires, 2 fF each
xwinp   cmp_inp VSS sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8
xwinn   cmp_inn VSS sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8

* input pair, l=0.3 for matching
xsa1    sa_dp cmp_inp sa_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2    sa_dn cmp_inn sa_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsat    sa_tail strobe VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch, sa_outn falls when cmp_inp is above cmp_inn
xsa3    sa_outn sa_outp sa_dp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa4    sa_outp sa_outn sa_dn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa5    sa_outn sa_outp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa6    sa_outp sa_outn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
xsa7    sa_outn strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa8    sa_outp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa9    sa_dp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsa10   sa_dn strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------
* Output sense swap and latch
* ----------------------------------------------------------------------

* set_b takes sa_outp without chop and sa_outn with chop
xmx1n   sa_outp chop_b latch_set_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx1p   sa_outp duty_chop latch_set_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx2n   sa_outn duty_chop latch_set_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx2p   sa_outn chop_b latch_set_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx3n   sa_outn chop_b latch_reset_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx3p   sa_outn duty_chop latch_reset_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx4n   sa_outp duty_chop latch_reset_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx4p   sa_outp chop_b latch_reset_b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND latch, latch_q rises on latch_set_b low
xl1n1   latch_q latch_set_b latch_s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1n2   latch_s1 latch_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1p1   latch_q latch_set_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl1p2   latch_q latch_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2n1   latch_qb latch_reset_b latch_s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2n2   latch_s2 latch_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2p1   latch_qb latch_reset_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xl2p2   latch_qb latch_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver, duty_cmp follows latch_q
xon     duty_cmp latch_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop     duty_cmp latch_qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends
