rc missing vector: writes a node it lacks
* ----------------------------------------------------------------------
* rc_missing_vector.sp RC low-pass writing a vector it lacks
* ----------------------------------------------------------------------
vin    in 0 pwl(0 0 1n 1)
r1     in out 1k
c1     out 0 1p

.control
set num_threads=1
tran 10p 5n
wrdata out.txt v(nowhere)
.endc
.end
