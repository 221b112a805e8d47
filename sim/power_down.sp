power_down: supply current of every analog block held in reset
* ----------------------------------------------------------------------
* power_down.sp    Supply current of each analog block in reset
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
* Models and cells are supplied by signoff. The coil is not a listed cell.
.include $ROOT/spice/coil_pi.sp

* ----------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------
.options method=trap klu

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
* The cells are wired as in the analog top, each from a supply of its own.
* The supplies ramp up after t = 0, because the dividers' latches have no
* clean operating point at mid-rail. No supply net is named vdd, because
* ngspice replaces a node named like the parameter past the 100th node of
* an instance line.
v_dco      s_dco      0  pwl(0 0 100p 0 1.1n {vdd})
v_fine     s_fine     0  pwl(0 0 100p 0 1.1n {vdd})
v_buffer   s_buffer   0  pwl(0 0 100p 0 1.1n {vdd})
v_div2     s_div2     0  pwl(0 0 100p 0 1.1n {vdd})
v_div16    s_div16    0  pwl(0 0 100p 0 1.1n {vdd})
v_out      s_out      0  pwl(0 0 100p 0 1.1n {vdd})
v_ref      s_ref      0  pwl(0 0 100p 0 1.1n {vdd})
v_tdc      s_tdc      0  pwl(0 0 100p 0 1.1n {vdd})
v_bias     s_bias     0  pwl(0 0 100p 0 1.1n {vdd})
v_duty     s_duty     0  pwl(0 0 100p 0 1.1n {vdd})

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* 100 MHz reference from a 50 ohm source, stopped for the second run
vref      ref_s     0  pulse(0 {vdd} 5n 300p 300p 4.7n 10n)
rref      ref_s     ref_in  50

* logic pins as the logic holds them in reset, through their drivers:
* band 64, fine 32, tail 10, bias and DCO off, dividers held, monitor off
vhigh     high_s    0  pwl(0 0 100p 0 1.1n {vdd})
vlow      low_s     0  0
rhigh     high_s    c_high  1k
rlow      low_s     c_low   1k

* ----------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------
xcoil coil_p coil_n 0 coil_pi
xdco coil_p coil_n tank_p tank_n fine_sd0 fine_sd1 fine_sd2 fine_sd3 fine_sd4 fine_sd5 fine_sd6
+ fine_sd7 fine_sd8 fine_sd9 fine_sd10 fine_sd11 fine_sd12 fine_sd13 fine_sd14 fine_sd15 fine_sd16
+ fine_sd17 fine_sd18 fine_sd19 fine_sd20 fine_sd21 fine_sd22 fine_sd23 fine_sd24 fine_sd25
+ fine_sd26 fine_sd27 fine_sd28 fine_sd29 fine_sd30 fine_sd31 fine_sd32 fine_sd33 fine_sd34
+ fine_sd35 fine_sd36 fine_sd37 fine_sd38 fine_sd39 fine_sd40 fine_sd41 fine_sd42 fine_sd43
+ fine_sd44 fine_sd45 fine_sd46 fine_sd47 fine_sd48 fine_sd49 fine_sd50 fine_sd51 fine_sd52
+ fine_sd53 fine_sd54 fine_sd55 fine_sd56 fine_sd57 fine_sd58 fine_sd59 fine_sd60 fine_sd61
+ fine_sd62 fine_sd63 c_low c_low c_low c_low c_low c_low c_high c_low c_high c_low c_high c_low
+ ibias s_dco 0 dco
xfine_driver c_high c_high c_high c_high c_high c_high c_high c_high c_high c_high c_high c_high
+ c_high c_high c_high c_high c_high c_high c_high c_high c_high c_high c_high c_high c_high c_high
+ c_high c_high c_high c_high c_high c_high c_low c_low c_low c_low c_low c_low c_low c_low c_low
+ c_low c_low c_low c_low c_low c_low c_low c_low c_low c_low c_low c_low c_low c_low c_low c_low
+ c_low c_low c_low c_low c_low c_low c_low fine_sd0 fine_sd1 fine_sd2 fine_sd3 fine_sd4 fine_sd5
+ fine_sd6 fine_sd7 fine_sd8 fine_sd9 fine_sd10 fine_sd11 fine_sd12 fine_sd13 fine_sd14 fine_sd15
+ fine_sd16 fine_sd17 fine_sd18 fine_sd19 fine_sd20 fine_sd21 fine_sd22 fine_sd23 fine_sd24
+ fine_sd25 fine_sd26 fine_sd27 fine_sd28 fine_sd29 fine_sd30 fine_sd31 fine_sd32 fine_sd33
+ fine_sd34 fine_sd35 fine_sd36 fine_sd37 fine_sd38 fine_sd39 fine_sd40 fine_sd41 fine_sd42
+ fine_sd43 fine_sd44 fine_sd45 fine_sd46 fine_sd47 fine_sd48 fine_sd49 fine_sd50 fine_sd51
+ fine_sd52 fine_sd53 fine_sd54 fine_sd55 fine_sd56 fine_sd57 fine_sd58 fine_sd59 fine_sd60
+ fine_sd61 fine_sd62 fine_sd63 s_fine 0 dco_fine_driver
xbuffer tank_p tank_n fbk_p fbk_n out_p out_n s_buffer 0 dco_buffer
xdiv2 fbk_p fbk_n c_high d2 s_div2 0 div2_tspc
xdiv16 d2 c_high fb_clk s_div16 0 div16
xout_div2 out_p out_n c_low clk_out mon_clk s_out 0 out_div2
xref_buffer ref_in ref_clk s_ref 0 ref_buffer
xtdc ref_clk fb_clk c_low c_low c_low tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7
+ tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 tdc_q16 tdc_q17 tdc_q18 tdc_q19
+ tdc_q20 tdc_q21 tdc_q22 tdc_q23 tdc_q24 tdc_q25 tdc_q26 tdc_q27 tdc_q28 tdc_q29 tdc_q30 tdc_q31
+ vbn vbp s_tdc 0 tdc
xbias c_low ibias vbn vbp iduty s_bias 0 bias
xduty clk_out c_low c_low c_low c_low c_low c_low c_low c_low c_low duty_cmp iduty s_duty 0
+ duty_detector

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* spine input, monitor and logic pins, capture flops of the TDC word
cspine    clk_out   0  200f
cmon      mon_clk   0  10f
cref      ref_clk   0  30f
cfb       fb_clk    0  10f
ccmp      duty_cmp  0  5f
cq0       tdc_q0    0  2f
cq1       tdc_q1    0  2f
cq2       tdc_q2    0  2f
cq3       tdc_q3    0  2f
cq4       tdc_q4    0  2f
cq5       tdc_q5    0  2f
cq6       tdc_q6    0  2f
cq7       tdc_q7    0  2f
cq8       tdc_q8    0  2f
cq9       tdc_q9    0  2f
cq10      tdc_q10   0  2f
cq11      tdc_q11   0  2f
cq12      tdc_q12   0  2f
cq13      tdc_q13   0  2f
cq14      tdc_q14   0  2f
cq15      tdc_q15   0  2f
cq16      tdc_q16   0  2f
cq17      tdc_q17   0  2f
cq18      tdc_q18   0  2f
cq19      tdc_q19   0  2f
cq20      tdc_q20   0  2f
cq21      tdc_q21   0  2f
cq22      tdc_q22   0  2f
cq23      tdc_q23   0  2f
cq24      tdc_q24   0  2f
cq25      tdc_q25   0  2f
cq26      tdc_q26   0  2f
cq27      tdc_q27   0  2f
cq28      tdc_q28   0  2f
cq29      tdc_q29   0  2f
cq30      tdc_q30   0  2f
cq31      tdc_q31   0  2f

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
* Currents are averaged over the last 50 ns of each run. clk_out_edges counts
* the rising edges of clk_out in that window with the DCO off.
.control
set num_threads=1

* reference running
tran 10p 100n 0 50p
meas tran i_dco avg i(v_dco) from=50n to=100n
meas tran i_fine avg i(v_fine) from=50n to=100n
meas tran i_buffer avg i(v_buffer) from=50n to=100n
meas tran i_div2 avg i(v_div2) from=50n to=100n
meas tran i_div16 avg i(v_div16) from=50n to=100n
meas tran i_out avg i(v_out) from=50n to=100n
meas tran i_ref avg i(v_ref) from=50n to=100n
meas tran i_tdc avg i(v_tdc) from=50n to=100n
meas tran i_bias avg i(v_bias) from=50n to=100n
meas tran i_duty avg i(v_duty) from=50n to=100n
let dco_running_ua    = -1e6*i_dco
let fine_running_ua   = -1e6*i_fine
let buffer_running_ua = -1e6*i_buffer
let div2_running_ua   = -1e6*i_div2
let div16_running_ua  = -1e6*i_div16
let out_running_ua    = -1e6*i_out
let ref_running_ua    = -1e6*i_ref
let tdc_running_ua    = -1e6*i_tdc
let bias_running_ua   = -1e6*i_bias
let duty_running_ua   = -1e6*i_duty
let total_running_ua   = dco_running_ua + fine_running_ua + buffer_running_ua + div2_running_ua + div16_running_ua + out_running_ua + ref_running_ua + tdc_running_ua + bias_running_ua + duty_running_ua
let count    = length(time)
let last     = count - 1
let before   = last - 1
let half     = v(s_out)[$&last]/2
let above    = v(clk_out) gt half
let rising   = (above[1,$&last] - above[0,$&before]) gt 0
let inside   = time[1,$&last] gt 50e-9
let clk_out_edges = mean(rising*inside)*length(rising)
echo "dco_running_ua = $&dco_running_ua"
echo "dco_fine_driver_running_ua = $&fine_running_ua"
echo "dco_buffer_running_ua = $&buffer_running_ua"
echo "div2_tspc_running_ua = $&div2_running_ua"
echo "div16_running_ua = $&div16_running_ua"
echo "out_div2_running_ua = $&out_running_ua"
echo "ref_buffer_running_ua = $&ref_running_ua"
echo "tdc_running_ua = $&tdc_running_ua"
echo "bias_running_ua = $&bias_running_ua"
echo "duty_detector_running_ua = $&duty_running_ua"
echo "total_running_ua = $&total_running_ua"
echo "clk_out_edges = $&clk_out_edges"

* reference stopped
alter @vref[pulse] = [ 0 0 5n 300p 300p 4.7n 10n ]
tran 10p 100n 0 50p
meas tran i_dco avg i(v_dco) from=50n to=100n
meas tran i_fine avg i(v_fine) from=50n to=100n
meas tran i_buffer avg i(v_buffer) from=50n to=100n
meas tran i_div2 avg i(v_div2) from=50n to=100n
meas tran i_div16 avg i(v_div16) from=50n to=100n
meas tran i_out avg i(v_out) from=50n to=100n
meas tran i_ref avg i(v_ref) from=50n to=100n
meas tran i_tdc avg i(v_tdc) from=50n to=100n
meas tran i_bias avg i(v_bias) from=50n to=100n
meas tran i_duty avg i(v_duty) from=50n to=100n
let dco_stopped_ua    = -1e6*i_dco
let fine_stopped_ua   = -1e6*i_fine
let buffer_stopped_ua = -1e6*i_buffer
let div2_stopped_ua   = -1e6*i_div2
let div16_stopped_ua  = -1e6*i_div16
let out_stopped_ua    = -1e6*i_out
let ref_stopped_ua    = -1e6*i_ref
let tdc_stopped_ua    = -1e6*i_tdc
let bias_stopped_ua   = -1e6*i_bias
let duty_stopped_ua   = -1e6*i_duty
let total_stopped_ua   = dco_stopped_ua + fine_stopped_ua + buffer_stopped_ua + div2_stopped_ua + div16_stopped_ua + out_stopped_ua + ref_stopped_ua + tdc_stopped_ua + bias_stopped_ua + duty_stopped_ua
echo "dco_stopped_ua = $&dco_stopped_ua"
echo "dco_fine_driver_stopped_ua = $&fine_stopped_ua"
echo "dco_buffer_stopped_ua = $&buffer_stopped_ua"
echo "div2_tspc_stopped_ua = $&div2_stopped_ua"
echo "div16_stopped_ua = $&div16_stopped_ua"
echo "out_div2_stopped_ua = $&out_stopped_ua"
echo "ref_buffer_stopped_ua = $&ref_stopped_ua"
echo "tdc_stopped_ua = $&tdc_stopped_ua"
echo "bias_stopped_ua = $&bias_stopped_ua"
echo "duty_detector_stopped_ua = $&duty_stopped_ua"
echo "total_stopped_ua = $&total_stopped_ua"
.endc

.end
