div16: divide-by-16 ratio and restart after hold
* ----------------------------------------------------------------------
* div16.sp    Feedback divide-by-16 ratio and hold release
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Include
* ----------------------------------------------------------------------
* models and cells are supplied by signoff

* ----------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------
.options method=trap

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param period    = 625p
.param edge      = 30p
.param release   = 1.35n

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vdiv    vdd_div   0  {vdd}

* d2 at 1.6 GHz, as div2_tspc would deliver it
vd2     d2_src    0  pulse(0 {vdd} 0.4n {edge} {edge} {period/2-edge} {period})
rd2     d2_src    d2 500

* div_hold released in the high half of d2, as when div2_tspc holds d2 high
vhold   hold_src  0  pwl(0 {vdd} {release} {vdd} {release+50p} 0)
rhold   hold_src  div_hold 1k

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xdut    d2 div_hold fb_clk vdd_div 0 div16

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------
* start input of the TDC, biased and idle
xtdc    ref_clk fb_clk dither0 dither1 dither2
+       tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 tdc_q16 tdc_q17 tdc_q18 tdc_q19 tdc_q20 tdc_q21 tdc_q22 tdc_q23 tdc_q24 tdc_q25 tdc_q26 tdc_q27 tdc_q28 tdc_q29 tdc_q30 tdc_q31
+       vbn vbp vdd_div 0 tdc
xbias   bias_en ibias vbn vbp iduty vdd_div 0 bias
rbias   bias_en   vdd_div  1k
rref    ref_clk   0        1k
rdith0  dither0   0        1k
rdith1  dither1   0        1k
rdith2  dither2   0        1k
xibias  ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1
xiduty  iduty iduty 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* release_cycles counts d2 rising edges from the release to the first
* fb_clk rising edge, and ratio counts them between two fb_clk rising edges.
* delay_ps runs from the last counted d2 edge to fb_clk, and rise_ps is the
* 10 to 90% rise time of fb_clk.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
tran 5p 22n 0 5p

let half     = vdd_div[0]/2
* t_free repeats the release parameter, to the middle of the hold edge
let t_free   = 1.35e-9 + 25e-12
meas tran t_fb1 when v(fb_clk)=$&half rise=1 td=$&t_free
meas tran t_fb2 when v(fb_clk)=$&half rise=2 td=$&t_free

* rising edges of d2 inside a window, counted on the sampled waveform
let above    = v(d2) gt half
let count    = length(above)
let last     = count - 1
let before   = last - 1
let rising   = (above[1,$&last] - above[0,$&before]) gt 0
let stamp    = time[1,$&last]
let inside1  = (stamp gt t_free) * (stamp lt t_fb1)
let inside2  = (stamp gt t_fb1) * (stamp lt t_fb2)
let cycles   = mean(rising*inside1)*length(rising)
let ratio    = mean(rising*inside2)*length(rising)

meas tran t_d2 when v(d2)=$&half rise=$&cycles td=$&t_free
let delay    = (t_fb1 - t_d2)/1e-12
let low      = 0.1*vdd_div[0]
let high     = 0.9*vdd_div[0]
meas tran t_10 when v(fb_clk)=$&low rise=1 td=$&t_free
meas tran t_90 when v(fb_clk)=$&high rise=1 td=$&t_free
let rise     = (t_90 - t_10)/1e-12
meas tran v_held min v(fb_clk) from=0.3n to=1.3n
meas tran i_div avg i(vdiv) from=$&t_fb1 to=$&t_fb2
let power    = -1e3*i_div*vdd_div[0]
echo ratio = $&ratio
echo release_cycles = $&cycles
echo delay_ps = $&delay
echo rise_ps = $&rise
echo held_high_v = $&v_held
echo power_mw = $&power
.endc

.end
