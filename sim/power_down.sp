power_down: supply current of the analog top held in reset
* ----------------------------------------------------------------------
* power_down.sp    Supply current of the analog top in reset
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
* Models and cells are supplied by signoff. The top and the coil are not
* listed cells, so they are read from the project.
.include $ROOT/spice/coil_pi.sp
.include $ROOT/spice/eskstepclock.sp

* ----------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------
.options method=trap klu

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* The supply ramps up after t = 0, because the dividers' latches have no
* clean operating point at mid-rail.
vdd     avdd      0  pwl(0 0 100p 0 1.1n {vdd})

* 100 MHz reference from a 50 ohm source, stopped for the second run
vref    ref_s     0  pulse(0 {vdd} 5n 300p 300p 4.7n 10n)
rref    ref_s     ref_in  50

* pins as the logic holds them in reset, each through its driver
vhigh   high_s    0  {vdd}
vlow    low_s     0  0
rhold   high_s    div_hold  1k
rc6     high_s    coarse6   1k
rt1     high_s    tail1     1k
rt3     high_s    tail3     1k
rlow    low_s     low_pin   1k

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xtop ref_in clk_out mon_clk fb_clk ref_clk tank_p tank_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27
+ q28 q29 q30 q31
+ high_s high_s high_s high_s high_s high_s high_s high_s high_s high_s high_s high_s high_s high_s
+ high_s high_s high_s high_s high_s high_s high_s high_s high_s high_s high_s high_s high_s high_s
+ high_s high_s high_s high_s
+ low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s
+ low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s low_s
+ low_pin low_pin low_pin low_pin low_pin low_pin coarse6
+ low_pin tail1 low_pin tail3
+ low_pin low_pin div_hold low_pin
+ low_pin low_pin low_pin
+ low_pin low_pin low_pin low_pin low_pin low_pin low_pin low_pin low_pin duty_cmp avdd 0 eskstepclock

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* spine input, monitor and logic clock pins, capture flops of the TDC word
cclk    clk_out   0  200f
cmon    mon_clk   0  10f
cfb     fb_clk    0  10f
cref    ref_clk   0  30f
ccmp    duty_cmp  0  2f
cq0  q0  0 2f
cq1  q1  0 2f
cq2  q2  0 2f
cq3  q3  0 2f
cq4  q4  0 2f
cq5  q5  0 2f
cq6  q6  0 2f
cq7  q7  0 2f
cq8  q8  0 2f
cq9  q9  0 2f
cq10 q10 0 2f
cq11 q11 0 2f
cq12 q12 0 2f
cq13 q13 0 2f
cq14 q14 0 2f
cq15 q15 0 2f
cq16 q16 0 2f
cq17 q17 0 2f
cq18 q18 0 2f
cq19 q19 0 2f
cq20 q20 0 2f
cq21 q21 0 2f
cq22 q22 0 2f
cq23 q23 0 2f
cq24 q24 0 2f
cq25 q25 0 2f
cq26 q26 0 2f
cq27 q27 0 2f
cq28 q28 0 2f
cq29 q29 0 2f
cq30 q30 0 2f
cq31 q31 0 2f

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1

* reference running
tran 10p 100n 0 50p
meas tran i_run avg i(vdd) from=50n to=100n
meas tran clk_swing pp v(clk_out) from=50n to=100n

* reference stopped
alter @vref[pulse] = [ 0 0 5n 300p 300p 4.7n 10n ]
tran 10p 100n 0 50p
meas tran i_stop avg i(vdd) from=50n to=100n

let running_ua = -1e6*i_run
let stopped_ua = -1e6*i_stop
let clk_out_swing_v = clk_swing
echo "running_ua = $&running_ua"
echo "stopped_ua = $&stopped_ua"
echo "clk_out_swing_v = $&clk_out_swing_v"
.endc

.end
