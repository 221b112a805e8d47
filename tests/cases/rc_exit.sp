rc exit: quits with code 3
* ----------------------------------------------------------------------
* rc_exit.sp         RC low-pass quitting with exit code 3
* ----------------------------------------------------------------------
vin    in 0 pwl(0 0 1n 1)
r1     in out 1k
c1     out 0 1p

.control
set num_threads=1
tran 10p 5n
wrdata out.txt v(out)
quit 3
.endc
.end
