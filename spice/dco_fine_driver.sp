* ----------------------------------------------------------------------
* dco_fine_driver.sp    Rail-to-rail drivers of the fine varactor units
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Driver slice
* ----------------------------------------------------------------------
.subckt dco_fine_slice in out VDD VSS

* inverter
* minimum size, about 46 ps into its unit at tt
xdrv_n  out in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_p  out in VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* route to the bank
* About 70 um of met2 runs from each driver to its unit, estimated at
* 2.6 fF and carried as the smallest kit MIM.
xroute  out VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends dco_fine_slice

* ----------------------------------------------------------------------
* Fine driver
* ----------------------------------------------------------------------
* An instance of this cell has 130 nodes. ngspice replaces a node past the
* 100th that is named like a parameter (vdd under sign-off) with its value,
* so the supply net of an instance must carry another name.
.subckt dco_fine_driver fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine_sd0 fine_sd1 fine_sd2 fine_sd3 fine_sd4 fine_sd5 fine_sd6 fine_sd7
+ fine_sd8 fine_sd9 fine_sd10 fine_sd11 fine_sd12 fine_sd13 fine_sd14
+ fine_sd15 fine_sd16 fine_sd17 fine_sd18 fine_sd19 fine_sd20 fine_sd21
+ fine_sd22 fine_sd23 fine_sd24 fine_sd25 fine_sd26 fine_sd27 fine_sd28
+ fine_sd29 fine_sd30 fine_sd31 fine_sd32 fine_sd33 fine_sd34 fine_sd35
+ fine_sd36 fine_sd37 fine_sd38 fine_sd39 fine_sd40 fine_sd41 fine_sd42
+ fine_sd43 fine_sd44 fine_sd45 fine_sd46 fine_sd47 fine_sd48 fine_sd49
+ fine_sd50 fine_sd51 fine_sd52 fine_sd53 fine_sd54 fine_sd55 fine_sd56
+ fine_sd57 fine_sd58 fine_sd59 fine_sd60 fine_sd61 fine_sd62 fine_sd63 VDD
+ VSS

* driver slices
xslice0  fine0  fine_sd0  VDD VSS dco_fine_slice
xslice1  fine1  fine_sd1  VDD VSS dco_fine_slice
xslice2  fine2  fine_sd2  VDD VSS dco_fine_slice
xslice3  fine3  fine_sd3  VDD VSS dco_fine_slice
xslice4  fine4  fine_sd4  VDD VSS dco_fine_slice
xslice5  fine5  fine_sd5  VDD VSS dco_fine_slice
xslice6  fine6  fine_sd6  VDD VSS dco_fine_slice
xslice7  fine7  fine_sd7  VDD VSS dco_fine_slice
xslice8  fine8  fine_sd8  VDD VSS dco_fine_slice
xslice9  fine9  fine_sd9  VDD VSS dco_fine_slice
xslice10 fine10 fine_sd10 VDD VSS dco_fine_slice
xslice11 fine11 fine_sd11 VDD VSS dco_fine_slice
xslice12 fine12 fine_sd12 VDD VSS dco_fine_slice
xslice13 fine13 fine_sd13 VDD VSS dco_fine_slice
xslice14 fine14 fine_sd14 VDD VSS dco_fine_slice
xslice15 fine15 fine_sd15 VDD VSS dco_fine_slice
xslice16 fine16 fine_sd16 VDD VSS dco_fine_slice
xslice17 fine17 fine_sd17 VDD VSS dco_fine_slice
xslice18 fine18 fine_sd18 VDD VSS dco_fine_slice
xslice19 fine19 fine_sd19 VDD VSS dco_fine_slice
xslice20 fine20 fine_sd20 VDD VSS dco_fine_slice
xslice21 fine21 fine_sd21 VDD VSS dco_fine_slice
xslice22 fine22 fine_sd22 VDD VSS dco_fine_slice
xslice23 fine23 fine_sd23 VDD VSS dco_fine_slice
xslice24 fine24 fine_sd24 VDD VSS dco_fine_slice
xslice25 fine25 fine_sd25 VDD VSS dco_fine_slice
xslice26 fine26 fine_sd26 VDD VSS dco_fine_slice
xslice27 fine27 fine_sd27 VDD VSS dco_fine_slice
xslice28 fine28 fine_sd28 VDD VSS dco_fine_slice
xslice29 fine29 fine_sd29 VDD VSS dco_fine_slice
xslice30 fine30 fine_sd30 VDD VSS dco_fine_slice
xslice31 fine31 fine_sd31 VDD VSS dco_fine_slice
xslice32 fine32 fine_sd32 VDD VSS dco_fine_slice
xslice33 fine33 fine_sd33 VDD VSS dco_fine_slice
xslice34 fine34 fine_sd34 VDD VSS dco_fine_slice
xslice35 fine35 fine_sd35 VDD VSS dco_fine_slice
xslice36 fine36 fine_sd36 VDD VSS dco_fine_slice
xslice37 fine37 fine_sd37 VDD VSS dco_fine_slice
xslice38 fine38 fine_sd38 VDD VSS dco_fine_slice
xslice39 fine39 fine_sd39 VDD VSS dco_fine_slice
xslice40 fine40 fine_sd40 VDD VSS dco_fine_slice
xslice41 fine41 fine_sd41 VDD VSS dco_fine_slice
xslice42 fine42 fine_sd42 VDD VSS dco_fine_slice
xslice43 fine43 fine_sd43 VDD VSS dco_fine_slice
xslice44 fine44 fine_sd44 VDD VSS dco_fine_slice
xslice45 fine45 fine_sd45 VDD VSS dco_fine_slice
xslice46 fine46 fine_sd46 VDD VSS dco_fine_slice
xslice47 fine47 fine_sd47 VDD VSS dco_fine_slice
xslice48 fine48 fine_sd48 VDD VSS dco_fine_slice
xslice49 fine49 fine_sd49 VDD VSS dco_fine_slice
xslice50 fine50 fine_sd50 VDD VSS dco_fine_slice
xslice51 fine51 fine_sd51 VDD VSS dco_fine_slice
xslice52 fine52 fine_sd52 VDD VSS dco_fine_slice
xslice53 fine53 fine_sd53 VDD VSS dco_fine_slice
xslice54 fine54 fine_sd54 VDD VSS dco_fine_slice
xslice55 fine55 fine_sd55 VDD VSS dco_fine_slice
xslice56 fine56 fine_sd56 VDD VSS dco_fine_slice
xslice57 fine57 fine_sd57 VDD VSS dco_fine_slice
xslice58 fine58 fine_sd58 VDD VSS dco_fine_slice
xslice59 fine59 fine_sd59 VDD VSS dco_fine_slice
xslice60 fine60 fine_sd60 VDD VSS dco_fine_slice
xslice61 fine61 fine_sd61 VDD VSS dco_fine_slice
xslice62 fine62 fine_sd62 VDD VSS dco_fine_slice
xslice63 fine63 fine_sd63 VDD VSS dco_fine_slice

.ends dco_fine_driver
