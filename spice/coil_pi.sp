* ----------------------------------------------------------------------
* coil_pi.sp    Pi model of the DCO tank coil
* ----------------------------------------------------------------------
.subckt coil_pi coil_p coil_n VSS

* series branch
* 1.0 nH differential, Q = 11 at 3.2 GHz and 27 C (R = 2 pi f L / Q)
* The resistance follows aluminium at 0.39 %/K from the default tnom of
* 27 C, so Q falls to about 8 at 125 C and rises to about 15 at -40 C.
lcoil   coil_p  mid     1.0n
rcoil   mid     coil_n  1.828   tc1=3.9e-3

* pad and underpass capacitance
cpad_p  coil_p  VSS     15f
cpad_n  coil_n  VSS     15f

.ends coil_pi
