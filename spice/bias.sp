* ----------------------------------------------------------------------
* bias.sp    Beta-multiplier bias and TDC starving bias
* ----------------------------------------------------------------------
.subckt bias bias_en ibias vbn vbp iduty VDD VSS

* enable
xenn  en_b bias_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xenp  en_b bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xoffn n1   en_b    VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xoffp vp   bias_en VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xoffk kick en_b    VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xoffb nb   en_b    VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58

* beta multiplier, K = 4
xm1 n1 n1  VSS VSS sky130_fd_pr__nfet_01v8   w=2    l=2  m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA a branch, long for matching
xm2 vp n1  nr  VSS sky130_fd_pr__nfet_01v8   w=2    l=2  m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr  nr VSS VSS     sky130_fd_pr__res_high_po w=1.41 l=38                                      $ sets 10 uA at tt
xp1 n1 vp  VDD VDD sky130_fd_pr__pfet_01v8   w=4    l=1  m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 vp vp  VDD VDD sky130_fd_pr__pfet_01v8   w=4    l=1  m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
xs1 kick en_b VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=10   ad=0.122 as=0.122 pd=1.42 ps=1.42  $ about 1 uA pull-up
xs2 kick n1   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ low threshold releases the kick at 1.71 V and cold
xs3 vp   kick VSS VSS sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58

* current outputs
xid iduty vp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=2  ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA

* DCO tail reference
* Four times the beta-multiplier branch, so the DCO's mirror gates settle
* within about 10 ns of a band change. A temperature-flat mix with the
* resistor-referenced branch was tried and dropped, because it raised ibias
* by a quarter at ff_cold and put the fine varactors at 1.95 V.
* The gate is filtered because the beta multiplier's noise, mirrored 470
* times into the tail, made 96% of the tail's noise at 1 MHz. The filter
* sits here rather than at the DCO's mirror gates, which must stay stiff
* through band changes. It settles within 0.1 mV by 11 us after bias_en,
* and the band search starts at 15 us.
xib   ibias       vp_filtered VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=40 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 200 uA
xfilt vp          vp_filtered VSS     sky130_fd_pr__res_xhigh_po w=0.69 l=35                                $ 110 kohm
xcf   VDD         vp_filtered VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 7 pF

* resistor-referenced starving current
* The replica gate voltage is forced across xr2, so the TDC stage current goes as 1/R and
* not as 1/(mu R^2), which would slow the lines at cold. The wide replica runs at low current
* density, and its threshold-heavy gate voltage balances the hot and cold ends.
xq1 nb  vp  VDD VDD sky130_fd_pr__pfet_01v8     w=4    l=1   m=2  ad=1.16 as=1.16 pd=8.58  ps=8.58
xq2 nb  na  VSS VSS sky130_fd_pr__nfet_01v8     w=4    l=1   m=16 ad=1.16 as=1.16 pd=8.58  ps=8.58
xq3 nc  nb  na  VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5 m=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
xr2 na  VSS VSS     sky130_fd_pr__res_high_po   w=0.69 l=26                                          $ about 40 uA
xcb VSS nb  VSS VSS sky130_fd_pr__nfet_01v8     w=10   l=10       ad=2.9  as=2.9  pd=20.58 ps=20.58  $ dominant pole of the follower loop
xq4 nc  nc  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low threshold leaves xq3 headroom at 1.71 V and cold
xq5 vbn nc  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8    l=1   m=4  ad=2.32 as=2.32 pd=16.58 ps=16.58

* starving gate voltages
xq6 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq7 vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq8 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
