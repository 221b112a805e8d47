* ----------------------------------------------------------------------
* out_div2.sp    Output divide-by-two, spine driver and monitor prescaler
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Monitor toggle stage, cleared by rst
* ----------------------------------------------------------------------
.subckt out_div2_toggle clk clkb rst rstb q qb VDD VSS

* Junction areas here and below assume 0.29 um diffusion strips, shared
* between the fingers of a folded device.

* master, open while clk is low
xtm1n   qb clkb master VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtm1p   qb clk master VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xtm2n   master_out master stack_n VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtm3n   stack_n rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtm2p   master_out master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtm3p   master_out rstb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtm4n   master_hold master_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm4p   master_hold master_out VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtm5n   master_hold clk master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm5p   master_hold clkb master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
xts1n   master_out clk slave VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xts1p   master_out clkb slave VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xts2n   q slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xts3n   q rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xts2p   q slave stack_p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xts3p   stack_p rst VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xts4n   qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xts4p   qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xts5n   qb clkb slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts5p   qb clk slave VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends

* ----------------------------------------------------------------------
* Output divider
* ----------------------------------------------------------------------
.subckt out_div2 out_p out_n mon_en clk_out mon_clk VDD VSS

* Both clock phases come straight from the buffer pair, so no local clock
* inverter adds skew. Both output edges leave on a rising edge of out_p.
* The transmission gates (1.2/3.4 um) and the q inverter (1.8/3.0 um) are
* ratioed together so that q rises and falls equally late at every corner.

* master, open while out_p is low
xm1n    qb out_n master VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xm1p    qb out_p master VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xm2n    master_out master VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2p    master_out master VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xm3n    master_hold master_out VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3p    master_hold master_out VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4n    master_hold out_p master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4p    master_hold out_n master VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while out_p is high
xs1n    master_out out_p slave VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xs1p    master_out out_n slave VDD sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xs2n    q slave VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xs2p    q slave VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs3n    qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xs3p    qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xs4n    qb out_n slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4p    qb out_p slave VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------
* Spine driver
* ----------------------------------------------------------------------

* Four stages at a fan-out of 2.2 to 2.7, so each edge passes two pull-ups
* and two pull-downs of similar delay and the P to N skew cancels over
* corners. The last stage has a P to N ratio of 1.9 to centre the duty.
xd1n    drive1 q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xd1p    drive1 q VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xd2n    drive2 drive1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xd2p    drive2 drive1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 nf=4 ad=1.276 as=1.914 pd=9.96 ps=14.94
xd3n    drive3 drive2 VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=4 ad=1.305 as=1.957 pd=10.16 ps=15.24
xd3p    drive3 drive2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
xd4n    clk_out drive3 VSS VSS sky130_fd_pr__nfet_01v8 w=21.5 l=0.15 nf=9 ad=3.464 as=3.464 pd=26.79 ps=26.79
xd4p    clk_out drive3 VDD VDD sky130_fd_pr__pfet_01v8 w=41 l=0.15 nf=16 ad=5.945 as=6.688 pd=45.64 ps=51.34

* ----------------------------------------------------------------------
* Monitor prescaler
* ----------------------------------------------------------------------

* taps, loading q and qb alike
xt1n    tap_b q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p    tap_b q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2n    tap qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p    tap qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* enable, clear while mon_en is low
xe1n    mon_rst mon_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1p    mon_rst mon_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2n    mon_rstb mon_rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2p    mon_rstb mon_rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ripple of four, each stage clocked by both outputs of the last
xp1     tap tap_b mon_rst mon_rstb count0 count0_b VDD VSS out_div2_toggle
xp2     count0_b count0 mon_rst mon_rstb count1 count1_b VDD VSS out_div2_toggle
xp3     count1_b count1 mon_rst mon_rstb count2 count2_b VDD VSS out_div2_toggle
xp4     count2_b count2 mon_rst mon_rstb count3 count3_b VDD VSS out_div2_toggle

* monitor output
xo1n    mon_clk count3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xo1p    mon_clk count3_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire to the spine input, 5 fF
xwc     clk_out VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

.ends
