* ----------------------------------------------------------------------
* dco.sp    LC DCO core, tail DAC and tuning banks
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Fine unit
* ----------------------------------------------------------------------
.subckt dco_fine_unit tank_p tank_n sd VSS

* varactor pair
* L = 0.2 um gives 131 to 138 kHz a unit near 3.28 GHz at tt.
xvar_p  sd tank_p sd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvar_n  sd tank_n sd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dco_fine_unit

* ----------------------------------------------------------------------
* Coarse bit
* ----------------------------------------------------------------------
.subckt dco_coarse_bit tank_p tank_n ctrl vpl_g VDD VSS weight=1

* switched MIM pair
* One unit is 18.2 fF a side and moves the tank by about 14.6 fF, or
* 4.6 MHz at 3.2 GHz. The kit's own m= repeats the unit, so the plates of a
* bit form one node.
xcap_p  tank_p  plate_p sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87 m={weight}
xcap_n  plate_n tank_n  sky130_fd_pr__cap_mim_m3_1 w=2.87 l=2.87 m={weight}

* switch
* 6 um keeps the on unit's Q near 30 at 2.7 GHz at ss_hot
xsw     plate_p ctrl plate_n VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={weight}

* plate bias
* The plates sit at 0 V with the bit on and at 0.8 to 0.95 V with it off. An
* off plate follows the tank at about 0.84 of its swing, so this level keeps
* the switch junctions reversed and every plate within 1.95 V of the
* grounded gate, where VDD had put it 2.2 to 2.6 V away. Each unit sees
* about 110 kohm. ngspice ignores m= on this kit resistor, so the width
* carries the weight.
xbias_p plate_p ctrl_b VSS sky130_fd_pr__res_xhigh_po w={0.35*weight} l=15
xbias_n plate_n ctrl_b VSS sky130_fd_pr__res_xhigh_po w={0.35*weight} l=15

* control inverter with a follower in its pull-up
* The follower's gate sits on vpl_g, so the off level needs no rail that
* would have to deliver the plate charge of a band change. A shared rail
* sagged by 0.2 V there and left the band tops drifting for 50 ns. The diode
* bleed draws about 0.5 uA a unit, only while the bit is off, and keeps the
* follower conducting, so that a band change settles within about 30 ns.
xinv_n  ctrl_b ctrl   VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={weight}
xinv_p  pull   ctrl   VDD    VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={weight}
xfollow pull   vpl_g  ctrl_b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={weight}
xbleed  ctrl_b ctrl_b VSS    VSS sky130_fd_pr__nfet_01v8     w=0.42 l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={weight}

.ends dco_coarse_bit

* ----------------------------------------------------------------------
* Tail leg
* ----------------------------------------------------------------------
.subckt dco_tail_leg tail ctrl nbias VSS units=24

* mirror, about 12 uA a unit
* L = 0.5 um at about 0.1 V of overdrive keeps a unit saturated down to a
* tail node of about 0.2 V, where the first loop's L = 0.3 um legs were in
* triode at 0.26 to 0.30 V.
xmirror tail nbias leg VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={units}

* switch, one finger per four units
* It sits below the mirror, so its gate never sees the tail's ripple. The
* reference carries the same switch, which cancels its few millivolts.
xswitch leg  ctrl  VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={units/4}

.ends dco_tail_leg

* ----------------------------------------------------------------------
* DCO
* ----------------------------------------------------------------------
.subckt dco coil_p coil_n tank_p tank_n fine_sd0 fine_sd1 fine_sd2 fine_sd3
+ fine_sd4 fine_sd5 fine_sd6 fine_sd7 fine_sd8 fine_sd9 fine_sd10 fine_sd11
+ fine_sd12 fine_sd13 fine_sd14 fine_sd15 fine_sd16 fine_sd17 fine_sd18
+ fine_sd19 fine_sd20 fine_sd21 fine_sd22 fine_sd23 fine_sd24 fine_sd25
+ fine_sd26 fine_sd27 fine_sd28 fine_sd29 fine_sd30 fine_sd31 fine_sd32
+ fine_sd33 fine_sd34 fine_sd35 fine_sd36 fine_sd37 fine_sd38 fine_sd39
+ fine_sd40 fine_sd41 fine_sd42 fine_sd43 fine_sd44 fine_sd45 fine_sd46
+ fine_sd47 fine_sd48 fine_sd49 fine_sd50 fine_sd51 fine_sd52 fine_sd53
+ fine_sd54 fine_sd55 fine_sd56 fine_sd57 fine_sd58 fine_sd59 fine_sd60
+ fine_sd61 fine_sd62 fine_sd63 coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse5 coarse6 tail0 tail1 tail2 tail3 dco_en ibias VDD VSS

* coil feed
* 40 um of 20 um wide met5 from the coil pads, about 0.06 ohm a side
rfeed_p coil_p tank_p sky130_fd_pr__res_generic_m5 w=20 l=40
rfeed_n coil_n tank_n sky130_fd_pr__res_generic_m5 w=20 l=40

* cross-coupled core
* The stack has only 1.71 V at ss_hot, so the NMOS are LVT and the PMOS are
* wide. There the lowest band reaches its full swing within 30 ns from tail
* code 8 upwards.
xcore_np tank_p tank_n tail VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=10.88 as=11.84 pd=69.44 ps=77.92
xcore_nn tank_n tank_p tail VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=10.88 as=11.84 pd=69.44 ps=77.92
xcore_pp tank_p tank_n VDD  VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=60 ad=40.8 as=41.76 pd=260.4 ps=268.9
xcore_pn tank_n tank_p VDD  VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=60 ad=40.8 as=41.76 pd=260.4 ps=268.9

* bias reference and enable
* dco_en low pulls the reference gate to VSS, which turns off every leg. The
* reference takes about 200 uA, because at 50 uA its gm left the 10 pF of
* mirror gates settling for over 50 ns after each band change. The base leg
* switch hangs on the local dco_on, so the pin never carries its gate load.
xref    ibias    ibias    ref_s VSS sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 m=16
xref_sw ref_s    dco_on   VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 m=4
xen_off ibias    dco_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
xen_n   dco_en_b dco_en   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p   dco_en_b dco_en   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon_n   dco_on   dco_en_b VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
xon_p   dco_on   dco_en_b VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58

* tail DAC
* A unit carries about 12 uA. A base leg of 256 units and binary legs of
* 12 x 2^k units give about 3.1 mA at code 0, 0.15 mA a step and 4.5 mA at
* the reset code 10, where the tank swings 1.25 V differential peak near
* 3.28 GHz at tt. The step is small because at ff_cold the largest device
* voltage already reaches 1.93 V against the 1.95 V stress limit.
xtail_base tail dco_on ibias VSS dco_tail_leg units=256
xtail0     tail tail0  ibias VSS dco_tail_leg units=12
xtail1     tail tail1  ibias VSS dco_tail_leg units=24
xtail2     tail tail2  ibias VSS dco_tail_leg units=48
xtail3     tail tail3  ibias VSS dco_tail_leg units=96

* plate level of the off coarse bits
* Two diodes and 7.5 kohm hold vpl_g at 1.5 to 1.7 V with a few kohm of
* source resistance, so the follower gates' kick at a band change dies out
* in a few ns.
xpl_r   VDD    vpl_g  VSS sky130_fd_pr__res_xhigh_po w=0.7 l=7
xpl_s   vpl_g  vpl_t  VSS sky130_fd_pr__res_xhigh_po w=0.7 l=2.1
xpl_d1  vpl_t  vpl_t  vpl_m VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl_d2  vpl_m  vpl_m  VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl_c   vpl_g  VSS    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail filter
xctail  tail VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* fixed tank capacitance
* two antiparallel halves, 2.97 pF a side
xfix_p  tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=19.12 l=19.12
xfix_n  tank_n tank_p sky130_fd_pr__cap_mim_m3_1 w=19.12 l=19.12

* tank wire
* about 250 um of tank bus a side, estimated at 25 fF and carried as MIM
xwire_p tank_p VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xwire_n tank_n VSS sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* coarse bank
xcoarse0 tank_p tank_n coarse0 vpl_g VDD VSS dco_coarse_bit weight=1
xcoarse1 tank_p tank_n coarse1 vpl_g VDD VSS dco_coarse_bit weight=2
xcoarse2 tank_p tank_n coarse2 vpl_g VDD VSS dco_coarse_bit weight=4
xcoarse3 tank_p tank_n coarse3 vpl_g VDD VSS dco_coarse_bit weight=8
xcoarse4 tank_p tank_n coarse4 vpl_g VDD VSS dco_coarse_bit weight=16
xcoarse5 tank_p tank_n coarse5 vpl_g VDD VSS dco_coarse_bit weight=32
xcoarse6 tank_p tank_n coarse6 vpl_g VDD VSS dco_coarse_bit weight=64

* fine bank
xfine0   tank_p tank_n fine_sd0  VSS dco_fine_unit
xfine1   tank_p tank_n fine_sd1  VSS dco_fine_unit
xfine2   tank_p tank_n fine_sd2  VSS dco_fine_unit
xfine3   tank_p tank_n fine_sd3  VSS dco_fine_unit
xfine4   tank_p tank_n fine_sd4  VSS dco_fine_unit
xfine5   tank_p tank_n fine_sd5  VSS dco_fine_unit
xfine6   tank_p tank_n fine_sd6  VSS dco_fine_unit
xfine7   tank_p tank_n fine_sd7  VSS dco_fine_unit
xfine8   tank_p tank_n fine_sd8  VSS dco_fine_unit
xfine9   tank_p tank_n fine_sd9  VSS dco_fine_unit
xfine10  tank_p tank_n fine_sd10 VSS dco_fine_unit
xfine11  tank_p tank_n fine_sd11 VSS dco_fine_unit
xfine12  tank_p tank_n fine_sd12 VSS dco_fine_unit
xfine13  tank_p tank_n fine_sd13 VSS dco_fine_unit
xfine14  tank_p tank_n fine_sd14 VSS dco_fine_unit
xfine15  tank_p tank_n fine_sd15 VSS dco_fine_unit
xfine16  tank_p tank_n fine_sd16 VSS dco_fine_unit
xfine17  tank_p tank_n fine_sd17 VSS dco_fine_unit
xfine18  tank_p tank_n fine_sd18 VSS dco_fine_unit
xfine19  tank_p tank_n fine_sd19 VSS dco_fine_unit
xfine20  tank_p tank_n fine_sd20 VSS dco_fine_unit
xfine21  tank_p tank_n fine_sd21 VSS dco_fine_unit
xfine22  tank_p tank_n fine_sd22 VSS dco_fine_unit
xfine23  tank_p tank_n fine_sd23 VSS dco_fine_unit
xfine24  tank_p tank_n fine_sd24 VSS dco_fine_unit
xfine25  tank_p tank_n fine_sd25 VSS dco_fine_unit
xfine26  tank_p tank_n fine_sd26 VSS dco_fine_unit
xfine27  tank_p tank_n fine_sd27 VSS dco_fine_unit
xfine28  tank_p tank_n fine_sd28 VSS dco_fine_unit
xfine29  tank_p tank_n fine_sd29 VSS dco_fine_unit
xfine30  tank_p tank_n fine_sd30 VSS dco_fine_unit
xfine31  tank_p tank_n fine_sd31 VSS dco_fine_unit
xfine32  tank_p tank_n fine_sd32 VSS dco_fine_unit
xfine33  tank_p tank_n fine_sd33 VSS dco_fine_unit
xfine34  tank_p tank_n fine_sd34 VSS dco_fine_unit
xfine35  tank_p tank_n fine_sd35 VSS dco_fine_unit
xfine36  tank_p tank_n fine_sd36 VSS dco_fine_unit
xfine37  tank_p tank_n fine_sd37 VSS dco_fine_unit
xfine38  tank_p tank_n fine_sd38 VSS dco_fine_unit
xfine39  tank_p tank_n fine_sd39 VSS dco_fine_unit
xfine40  tank_p tank_n fine_sd40 VSS dco_fine_unit
xfine41  tank_p tank_n fine_sd41 VSS dco_fine_unit
xfine42  tank_p tank_n fine_sd42 VSS dco_fine_unit
xfine43  tank_p tank_n fine_sd43 VSS dco_fine_unit
xfine44  tank_p tank_n fine_sd44 VSS dco_fine_unit
xfine45  tank_p tank_n fine_sd45 VSS dco_fine_unit
xfine46  tank_p tank_n fine_sd46 VSS dco_fine_unit
xfine47  tank_p tank_n fine_sd47 VSS dco_fine_unit
xfine48  tank_p tank_n fine_sd48 VSS dco_fine_unit
xfine49  tank_p tank_n fine_sd49 VSS dco_fine_unit
xfine50  tank_p tank_n fine_sd50 VSS dco_fine_unit
xfine51  tank_p tank_n fine_sd51 VSS dco_fine_unit
xfine52  tank_p tank_n fine_sd52 VSS dco_fine_unit
xfine53  tank_p tank_n fine_sd53 VSS dco_fine_unit
xfine54  tank_p tank_n fine_sd54 VSS dco_fine_unit
xfine55  tank_p tank_n fine_sd55 VSS dco_fine_unit
xfine56  tank_p tank_n fine_sd56 VSS dco_fine_unit
xfine57  tank_p tank_n fine_sd57 VSS dco_fine_unit
xfine58  tank_p tank_n fine_sd58 VSS dco_fine_unit
xfine59  tank_p tank_n fine_sd59 VSS dco_fine_unit
xfine60  tank_p tank_n fine_sd60 VSS dco_fine_unit
xfine61  tank_p tank_n fine_sd61 VSS dco_fine_unit
xfine62  tank_p tank_n fine_sd62 VSS dco_fine_unit
xfine63  tank_p tank_n fine_sd63 VSS dco_fine_unit

.ends dco
