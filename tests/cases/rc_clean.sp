rc clean: settles and writes its output
* ----------------------------------------------------------------------
* rc_clean.sp        RC low-pass run that passes
* ----------------------------------------------------------------------
vin    in 0 pwl(0 0 1n 1)
r1     in out 1k
c1     out 0 1p

.control
set num_threads=1
tran 10p 5n
meas tran settled find v(out) at=5n
wrdata out.txt v(out)
.endc
.end
