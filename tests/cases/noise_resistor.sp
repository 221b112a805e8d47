noise_resistor: input noise of a 1 kohm resistor
* ----------------------------------------------------------------------
* noise_resistor.sp    Resistor noise written as the DCO noise deck does
* ----------------------------------------------------------------------
itest  0     node  dc 0 ac 1
rload  node  0     1k

.control
set wr_singlescale
set wr_vecnames
noise v(node) itest dec 1 1e4 1e6
setplot noise1
wrdata resistor.dat inoise_spectrum
.endc
.end
