* ----------------------------------------------------------------------
* device_count.sp    Small hierarchy for the device count test
* ----------------------------------------------------------------------
.subckt leaf a b VSS units=2
xn a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units}
xc a VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
rw a b sky130_fd_pr__res_generic_m5 w=1 l=1
.ends leaf

.subckt device_count a b VDD VSS
xp a b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ m=3
xleaf0 a b VSS leaf units=4
xleaf1 a b VSS leaf m=2
cload a VSS 10f
.ends device_count
