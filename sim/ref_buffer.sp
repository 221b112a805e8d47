Reference buffer delay, edge rate and duty cycle

* ----------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------
.options method=trap klu

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vdd   VDD   0 {vdd}

* 100 MHz reference from a 50 ohm source with slow edges
vref  ref_s 0 pulse(0 {vdd} 1n 300p 300p 4.7n 10n)
rref  ref_s ref_in 50

* TDC held idle: no feedback edge, starving devices off
vfb   fb_s  0 0
rfb   fb_s  fb_clk 200
vdit  d_s   0 0
rdit  d_s   dither 1k
vvbn  vbn   0 0
vvbp  vbp   0 {vdd}

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xrefbuf ref_in ref_clk VDD 0 ref_buffer

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* TDC reference input and the logic clock tree
xtdc  ref_clk fb_clk dither dither dither tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 tdc_q16 tdc_q17 tdc_q18 tdc_q19 tdc_q20 tdc_q21 tdc_q22 tdc_q23 tdc_q24 tdc_q25 tdc_q26 tdc_q27 tdc_q28 tdc_q29 tdc_q30 tdc_q31 vbn vbp VDD 0 tdc
cclk  ref_clk 0 30f

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
save VDD ref_in ref_clk
tran 2p 23n 0 5p
let vh = v(VDD)[0]/2
let v10 = v(VDD)[0]*0.1
let v90 = v(VDD)[0]*0.9
meas tran t_in when v(ref_in)=$&vh rise=2
meas tran t_out when v(ref_clk)=$&vh rise=2
meas tran t_lo when v(ref_clk)=$&v10 rise=2
meas tran t_hi when v(ref_clk)=$&v90 rise=2
meas tran t_fall when v(ref_clk)=$&vh fall=2
meas tran t_next when v(ref_clk)=$&vh rise=3
let delay_ps = (t_out - t_in)*1e12
let rise_ps = (t_hi - t_lo)*1e12
let duty_pct = (t_fall - t_out)/(t_next - t_out)*100
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "duty_pct = $&duty_pct"
.endc

.end
