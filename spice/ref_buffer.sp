* ----------------------------------------------------------------------
* ref_buffer.sp    Reference clock input buffer
* ----------------------------------------------------------------------
.subckt ref_buffer ref_in ref_clk VDD VSS

* input stage
xn1 a1 ref_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xp1 a1 ref_in VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15  ad=0.731 as=0.731 pd=5.62 ps=5.62  $ three times the NMOS puts the threshold near mid-supply

* tapered drivers
xn2 a2      a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15     ad=0.487 as=0.487 pd=3.94  ps=3.94
xp2 a2      a1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15     ad=1.462 as=1.462 pd=10.66 ps=10.66
xn3 a3      a2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15     ad=0.974 as=0.974 pd=7.3   ps=7.3
xp3 a3      a2 VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 m=2 ad=1.462 as=1.462 pd=10.66 ps=10.66
xn4 ref_clk a3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 m=2 ad=3.974 as=0.974 pd=7.3   ps=7.3    $ drain areas carry about 10 fF of clock wiring
xp4 ref_clk a3 VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 m=4 ad=2.962 as=1.462 pd=10.66 ps=10.66

.ends ref_buffer
