dco_fine_driver edge into the fine varactor units

* ----------------------------------------------------------------------
* options
* ----------------------------------------------------------------------
.options method=trap

* ----------------------------------------------------------------------
* parameters
* ----------------------------------------------------------------------
.param vtank=1.0

* ----------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------
* The driver's supply net must not be called vdd. On an instance line of
* more than 100 nodes ngspice replaces a node named like a parameter with
* the parameter's value, which would leave the drivers unpowered.
vdd     vdd     0  {vdd}
vddf    vddf    0  {vdd}
ibias   0       ibias  50u
ribias  ibias   0  1meg

* ----------------------------------------------------------------------
* codes
* ----------------------------------------------------------------------
* Unit 0 is switched on and off again, the other units stay off.
vfine0  f0  0  pulse(0 {vdd} 0.5n 30p 30p 1n 4n)
rfine0  f0  fine0  1k
rfine1  0  fine1  1k
rfine2  0  fine2  1k
rfine3  0  fine3  1k
rfine4  0  fine4  1k
rfine5  0  fine5  1k
rfine6  0  fine6  1k
rfine7  0  fine7  1k
rfine8  0  fine8  1k
rfine9  0  fine9  1k
rfine10 0  fine10  1k
rfine11 0  fine11  1k
rfine12 0  fine12  1k
rfine13 0  fine13  1k
rfine14 0  fine14  1k
rfine15 0  fine15  1k
rfine16 0  fine16  1k
rfine17 0  fine17  1k
rfine18 0  fine18  1k
rfine19 0  fine19  1k
rfine20 0  fine20  1k
rfine21 0  fine21  1k
rfine22 0  fine22  1k
rfine23 0  fine23  1k
rfine24 0  fine24  1k
rfine25 0  fine25  1k
rfine26 0  fine26  1k
rfine27 0  fine27  1k
rfine28 0  fine28  1k
rfine29 0  fine29  1k
rfine30 0  fine30  1k
rfine31 0  fine31  1k
rfine32 0  fine32  1k
rfine33 0  fine33  1k
rfine34 0  fine34  1k
rfine35 0  fine35  1k
rfine36 0  fine36  1k
rfine37 0  fine37  1k
rfine38 0  fine38  1k
rfine39 0  fine39  1k
rfine40 0  fine40  1k
rfine41 0  fine41  1k
rfine42 0  fine42  1k
rfine43 0  fine43  1k
rfine44 0  fine44  1k
rfine45 0  fine45  1k
rfine46 0  fine46  1k
rfine47 0  fine47  1k
rfine48 0  fine48  1k
rfine49 0  fine49  1k
rfine50 0  fine50  1k
rfine51 0  fine51  1k
rfine52 0  fine52  1k
rfine53 0  fine53  1k
rfine54 0  fine54  1k
rfine55 0  fine55  1k
rfine56 0  fine56  1k
rfine57 0  fine57  1k
rfine58 0  fine58  1k
rfine59 0  fine59  1k
rfine60 0  fine60  1k
rfine61 0  fine61  1k
rfine62 0  fine62  1k
rfine63 0  fine63  1k
rcoarse0  0  coarse0  1k
rcoarse1  0  coarse1  1k
rcoarse2  0  coarse2  1k
rcoarse3  0  coarse3  1k
rcoarse4  0  coarse4  1k
rcoarse5  0  coarse5  1k
rcoarse6  0  coarse6  1k
rtail0  0  tail0  1k
rtail1  0  tail1  1k
rtail2  0  tail2  1k
rtail3  0  tail3  1k
ren     0  dco_en  1k

* ----------------------------------------------------------------------
* tank held at its common-mode level
* ----------------------------------------------------------------------
* The core is disabled and the coil pins are held at the tank's usual
* 1.0 V, so each varactor sees the gate voltage it has in the middle of a
* swing and the edge is not masked by the oscillation.
vcoil_p coil_p  0  {vtank}
vcoil_n coil_n  0  {vtank}

* ----------------------------------------------------------------------
* device under test and load
* ----------------------------------------------------------------------
xdriver fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21
+ fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32
+ fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43
+ fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54
+ fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine_sd0
+ fine_sd1 fine_sd2 fine_sd3 fine_sd4 fine_sd5 fine_sd6 fine_sd7 fine_sd8
+ fine_sd9 fine_sd10 fine_sd11 fine_sd12 fine_sd13 fine_sd14 fine_sd15
+ fine_sd16 fine_sd17 fine_sd18 fine_sd19 fine_sd20 fine_sd21 fine_sd22
+ fine_sd23 fine_sd24 fine_sd25 fine_sd26 fine_sd27 fine_sd28 fine_sd29
+ fine_sd30 fine_sd31 fine_sd32 fine_sd33 fine_sd34 fine_sd35 fine_sd36
+ fine_sd37 fine_sd38 fine_sd39 fine_sd40 fine_sd41 fine_sd42 fine_sd43
+ fine_sd44 fine_sd45 fine_sd46 fine_sd47 fine_sd48 fine_sd49 fine_sd50
+ fine_sd51 fine_sd52 fine_sd53 fine_sd54 fine_sd55 fine_sd56 fine_sd57
+ fine_sd58 fine_sd59 fine_sd60 fine_sd61 fine_sd62 fine_sd63 vddf 0
+ dco_fine_driver
xdco coil_p coil_n tank_p tank_n fine_sd0 fine_sd1 fine_sd2 fine_sd3 fine_sd4
+ fine_sd5 fine_sd6 fine_sd7 fine_sd8 fine_sd9 fine_sd10 fine_sd11 fine_sd12
+ fine_sd13 fine_sd14 fine_sd15 fine_sd16 fine_sd17 fine_sd18 fine_sd19
+ fine_sd20 fine_sd21 fine_sd22 fine_sd23 fine_sd24 fine_sd25 fine_sd26
+ fine_sd27 fine_sd28 fine_sd29 fine_sd30 fine_sd31 fine_sd32 fine_sd33
+ fine_sd34 fine_sd35 fine_sd36 fine_sd37 fine_sd38 fine_sd39 fine_sd40
+ fine_sd41 fine_sd42 fine_sd43 fine_sd44 fine_sd45 fine_sd46 fine_sd47
+ fine_sd48 fine_sd49 fine_sd50 fine_sd51 fine_sd52 fine_sd53 fine_sd54
+ fine_sd55 fine_sd56 fine_sd57 fine_sd58 fine_sd59 fine_sd60 fine_sd61
+ fine_sd62 fine_sd63 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ tail0 tail1 tail2 tail3 dco_en ibias vdd 0 dco

* ----------------------------------------------------------------------
* control
* ----------------------------------------------------------------------
.control
set num_threads=1
tran 1p 2.5n 0 1p
let half = 0.5 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
meas tran fall_delay trig v(fine0) val=$&half rise=1 targ v(fine_sd0) val=$&half fall=1
meas tran rise_delay trig v(fine0) val=$&half fall=1 targ v(fine_sd0) val=$&half rise=1
meas tran fall_time trig v(fine_sd0) val=$&high fall=1 targ v(fine_sd0) val=$&low fall=1
meas tran rise_time trig v(fine_sd0) val=$&low rise=1 targ v(fine_sd0) val=$&high rise=1
let delays = vector(2)
let delays[0] = fall_delay
let delays[1] = rise_delay
let slews = vector(2)
let slews[0] = fall_time
let slews[1] = rise_time
let delay_ps = 1e12 * vecmax(delays)
let slew_ps = 1e12 * vecmax(slews)
echo "delay_ps = $&delay_ps"
echo "slew_ps = $&slew_ps"
.endc
.end
