* ----------------------------------------------------------------------
* dco_buffer.sp    AC-coupled tank buffers for both dividers
* ----------------------------------------------------------------------
.subckt dco_buffer tank_p tank_n fbk_p fbk_n out_p out_n VDD VSS

* Each tank side feeds two separate coupled inverter pairs, so the load of
* the feedback divider never reaches the clock of the output divider. The
* input inverters sit at their own trip point through the feedback resistor,
* so their threshold mismatch is removed by the coupling capacitor. The
* tank sees 8 to 11 fF in parallel with 9 to 15 kohm a side over corners.

* Junction areas assume 0.29 um diffusion strips, shared between fingers.

* tank wire and coupling-capacitor plates, 4 fF a side
xwtp    tank_p VSS sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
xwtn    tank_n VSS sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2

* ----------------------------------------------------------------------
* Feedback buffer
* ----------------------------------------------------------------------

* coupling, 54 fF keeps over 90% of the swing at the gate
xcfp    tank_p fbk_in_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcfn    tank_n fbk_in_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* self bias
* 44 kohm settles the bias point in about 3 ns. Through the Miller effect
* the two resistors on a side load the tank with about 11 kohm.
xrfp    fbk_mid_p fbk_in_p VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
xrfn    fbk_mid_n fbk_in_n VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6

* input inverters, small for a light tank load
xmfp1n  fbk_mid_p fbk_in_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmfp1p  fbk_mid_p fbk_in_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmfn1n  fbk_mid_n fbk_in_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmfn1p  fbk_mid_n fbk_in_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* drivers, for 15 to 20 fF of divider clock each
xmfp2n  fbk_p fbk_mid_p VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmfp2p  fbk_p fbk_mid_p VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16
xmfn2n  fbk_n fbk_mid_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmfn2p  fbk_n fbk_mid_n VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16

* wire to div2_tspc, 3 fF each
xwfp    fbk_p VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwfn    fbk_n VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* ----------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------

* coupling
xcop    tank_p out_in_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcon    tank_n out_in_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* self bias
xrop    out_mid_p out_in_p VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6
xron    out_mid_n out_in_n VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6

* input inverters
xmop1n  out_mid_p out_in_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmop1p  out_mid_p out_in_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmon1n  out_mid_n out_in_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmon1p  out_mid_n out_in_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* drivers
* The P to N ratio of 2.2, against 2.17 at the input, keeps the rising
* out_p and falling out_n edges within about 5 ps of each other at every
* corner. The out_div2 duty moves by about 0.06 points a picosecond.
xmop2n  out_p out_mid_p VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmop2p  out_p out_mid_p VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16
xmon2n  out_n out_mid_n VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmon2p  out_n out_mid_n VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16

* wire to out_div2, 3 fF each
xwop    out_p VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwon    out_n VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends
