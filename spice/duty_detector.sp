* ----------------------------------------------------------------------
* duty_detector.sp    Switched-current duty detector with StrongARM
* ----------------------------------------------------------------------
.subckt duty_detector clk_out duty_code0 duty_code1 duty_code2 duty_code3 duty_code4 duty_code5
+ duty_code6 duty_int duty_chop duty_cmp iduty VDD VSS

* The clock steers 20 uA from int_a while high and from int_b while low, and
* the ratio DAC adds DC currents, so both capacitors end a window level when
* the duty is 40% + code x 0.15625%. The clock amplifier alone reads rising
* and falling edges differently by up to 1.5 points, so duty_chop inverts the
* clock at the input and swaps the DAC destinations and the output sense. That
* error and every offset after the input then change sign between the two SAR
* runs, and the logic takes their mean.

* ----------------------------------------------------------------------
* Current references
* ----------------------------------------------------------------------

* unit w=0.42 l=8 at 31.25 nA, long for a drain-voltage error near 5%/V
xdiode  iduty iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=320 mult=320 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steered current, 20 uA, cascoded so that the steering tail sees a few fF
xsteer  steer_src iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=640 mult=640 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xscas   steer_tail cas_gate steer_src VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 1 uA into a PMOS line, mirrored ten times for the tails and the cascode gate
xbsink  bias_pgate iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpd    bias_pgate bias_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpm    bias_ngate bias_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbnd    bias_ngate bias_ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpc    cas_gate bias_pgate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbcd    cas_gate cas_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascode gate bypass, 500 fF
xccas   cas_gate VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ----------------------------------------------------------------------
* Input chopper
* ----------------------------------------------------------------------

* chop inverter
xchn    chop_b duty_chop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchp    chop_b duty_chop VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clk_out wire from the spine tap, 3 fF
xwclk   clk_out VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* Without chop the clock passes a transmission gate and with chop an inverter,
* so no stage ahead of the chop point is shared and only half of this
* inverter's distortion reaches the mean. Its P/N of 3.5 centres that half
* over the corners, where it still moves by about 0.6 points.
xina    clock_inv clk_out VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xipa    clock_inv clk_out VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* select clk_out without chop and clock_inv with it
xmc0n   clk_out chop_b clock_mux VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc0p   clk_out duty_chop clock_mux VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc1n   clock_inv duty_chop clock_mux VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1p   clock_inv chop_b clock_mux VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer, same edges into the attenuator in both states
xinb    clock_mid clock_mux VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xipb    clock_mid clock_mux VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=12.16 ps=12.16
xinc    clock_sel clock_mid VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xipc    clock_sel clock_mid VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58

* ----------------------------------------------------------------------
* Clock attenuator and threshold reference
* ----------------------------------------------------------------------

* The attenuator halves the swing about 1.2 V. The reference is the same
* network with 6 kohm split into 12 kohm to each rail, so clock_att equals
* clock_ref exactly when clock_sel crosses VDD/2.

* attenuator, 6 kohm in, 7.2 kohm up, 36 kohm down
xratt1  clock_sel clock_att VSS sky130_fd_pr__res_high_po_0p69 l=10.63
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

* ----------------------------------------------------------------------
* Clock amplifier
* ----------------------------------------------------------------------

* first stage, 150 uA, 2.4 kohm loads give 0.36 V and 1.5 kohm sets the top at 1.575 V
xa1p    amp1_out_b clock_att amp1_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1n    amp1_out clock_ref amp1_tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1t    amp1_tail bias_ngate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra1p   amp1_top amp1_out_b VSS sky130_fd_pr__res_high_po_0p69 l=3.3
xra1n   amp1_top amp1_out VSS sky130_fd_pr__res_high_po_0p69 l=3.3
xra1t   VDD amp1_top VSS sky130_fd_pr__res_high_po_0p69 l=1.47

* second stage, fully differential, rejects most of the first stage's common mode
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

* steering pair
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

* bit k sinks 2^k units from int_b when code XOR chop is set and from
* int_a when clear, and one more unit loads int_a without chop and int_b
* with it
xdac0   dac0 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac1   dac1 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac2   dac2 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac3   dac3 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac4   dac4 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac5   dac5 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdac6   dac6 iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdacx   dacx iduty VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit switches, gates at the cascode level keep every unit drain near 0.5 V
xdb0    int_b sel0_vc dac0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda0    int_a sel0_vc_b dac0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb1    int_b sel1_vc dac1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda1    int_a sel1_vc_b dac1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb2    int_b sel2_vc dac2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda2    int_a sel2_vc_b dac2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb3    int_b sel3_vc dac3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda3    int_a sel3_vc_b dac3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb4    int_b sel4_vc dac4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda4    int_a sel4_vc_b dac4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb5    int_b sel5_vc dac5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda5    int_a sel5_vc_b dac5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb6    int_b sel6_vc dac6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda6    int_a sel6_vc_b dac6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdbx    int_b chop_vc dacx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdax    int_a chop_vc_b dacx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* code XOR chop, sel is duty_code without chop and its inverse with it
xcx0n   duty_code0 chop_b sel0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx0p   duty_code0 duty_chop sel0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy0n   code0_b duty_chop sel0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy0p   code0_b chop_b sel0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx1n   duty_code1 chop_b sel1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx1p   duty_code1 duty_chop sel1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy1n   code1_b duty_chop sel1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy1p   code1_b chop_b sel1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx2n   duty_code2 chop_b sel2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx2p   duty_code2 duty_chop sel2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy2n   code2_b duty_chop sel2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy2p   code2_b chop_b sel2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx3n   duty_code3 chop_b sel3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx3p   duty_code3 duty_chop sel3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy3n   code3_b duty_chop sel3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy3p   code3_b chop_b sel3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx4n   duty_code4 chop_b sel4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx4p   duty_code4 duty_chop sel4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy4n   code4_b duty_chop sel4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy4p   code4_b chop_b sel4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx5n   duty_code5 chop_b sel5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx5p   duty_code5 duty_chop sel5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy5n   code5_b duty_chop sel5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy5p   code5_b chop_b sel5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx6n   duty_code6 chop_b sel6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcx6p   duty_code6 duty_chop sel6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy6n   code6_b duty_chop sel6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcy6p   code6_b chop_b sel6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch drivers on the cascode supply
xcv0n   sel0_vc_b sel0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv0p   sel0_vc_b sel0 cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw0n   sel0_vc sel0_vc_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw0p   sel0_vc sel0_vc_b cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv1n   sel1_vc_b sel1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv1p   sel1_vc_b sel1 cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw1n   sel1_vc sel1_vc_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw1p   sel1_vc sel1_vc_b cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv2n   sel2_vc_b sel2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv2p   sel2_vc_b sel2 cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw2n   sel2_vc sel2_vc_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw2p   sel2_vc sel2_vc_b cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv3n   sel3_vc_b sel3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv3p   sel3_vc_b sel3 cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw3n   sel3_vc sel3_vc_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw3p   sel3_vc sel3_vc_b cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv4n   sel4_vc_b sel4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv4p   sel4_vc_b sel4 cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw4n   sel4_vc sel4_vc_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw4p   sel4_vc sel4_vc_b cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv5n   sel5_vc_b sel5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv5p   sel5_vc_b sel5 cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw5n   sel5_vc sel5_vc_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw5p   sel5_vc sel5_vc_b cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv6n   sel6_vc_b sel6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcv6p   sel6_vc_b sel6 cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw6n   sel6_vc sel6_vc_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcw6p   sel6_vc sel6_vc_b cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvxn   chop_vc_b duty_chop VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvxp   chop_vc_b duty_chop cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcwxn   chop_vc chop_vc_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcwxp   chop_vc chop_vc_b cas_gate cas_gate sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* StrongARM comparator
* ----------------------------------------------------------------------

* input wires, 2 fF each
xwinp   int_a VSS sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8
xwinn   int_b VSS sky130_fd_pr__cap_mim_m3_1 w=0.8 l=0.8

* input pair, l=0.3 for matching
xsa1    sa_dp int_a sa_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsa2    sa_dn int_b sa_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsat    sa_tail strobe VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch, sa_outn falls when int_a is above int_b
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
