rc unmet meas: level out of reach
* ----------------------------------------------------------------------
* rc_unmet_meas.sp   RC low-pass whose meas level is never reached
* ----------------------------------------------------------------------
vin    in 0 pwl(0 0 1n 1)
r1     in out 1k
c1     out 0 1p

.control
set num_threads=1
tran 10p 5n
meas tran crossing when v(out)=2
wrdata out.txt v(out)
.endc
.end
