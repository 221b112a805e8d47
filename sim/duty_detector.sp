duty_detector shortest bench, one window at 47% and 53% duty in both chop states

* ----------------------------------------------------------------------
* duty_detector.sp    One integration window at two duties
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------
.options method=trap klu

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

* D(code) = 40% + code x 0.15625%, so codes 26 and 64 bracket 47%
* (44.06% and 50.00%) and code 64 lies 3 points below 53%. One chop state
* alone can be 2 points off, so the codes stay 3 points clear.
.param period   = 625p
.param edge     = 30p
.param duty_lo  = 0.47
.param duty_hi  = 0.53
.param t_start  = 20n
.param window   = 160n

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vdd     vdd 0 {vdd}
vss     vss 0 0

* The bias cell does not yet source iduty, so each detector takes 10 uA in
* parallel with 1 Mohm from the bench. The bias cell is placed and enabled,
* with its iduty output into a 50 kohm dummy load.
xbias   vdd bias_ibias bias_vbn bias_vbp bias_iduty vdd vss bias
rbiasl  bias_iduty 0 50k
rbiasi  bias_ibias 0 10k

iduty1  vdd iduty1 10u
rduty1  vdd iduty1 1meg
iduty2  vdd iduty2 10u
rduty2  vdd iduty2 1meg
iduty3  vdd iduty3 10u
rduty3  vdd iduty3 1meg
iduty4  vdd iduty4 10u
rduty4  vdd iduty4 1meg
iduty5  vdd iduty5 10u
rduty5  vdd iduty5 1meg
iduty6  vdd iduty6 10u
rduty6  vdd iduty6 1meg

* clocks, 30 ps linear edges through 100 ohm
vclk1   clk1_src 0 pulse(0 {vdd} 2n {edge} {edge} {duty_lo*period-edge} {period})
rclk1   clk1_src clk1 100
vclk2   clk2_src 0 pulse(0 {vdd} 2n {edge} {edge} {duty_hi*period-edge} {period})
rclk2   clk2_src clk2 100

* window, 256 clock cycles from a logic-like source
vint    int_src 0 pwl(0 0 {t_start} 0 {t_start+50p} {vdd} {t_start+window} {vdd} {t_start+window+50p} 0)
rint    int_src int 200

* code and chop levels, each through 1 kohm
vhigh   one_src 0 {vdd}
vlow    zero_src 0 0
rone    one_src one 1k
rzero   zero_src zero 1k

* ----------------------------------------------------------------------
* Devices under test
* ----------------------------------------------------------------------

* 47% at codes 26 and 64, both chop states
xa26    clk1 zero one zero one one zero zero int zero cmp1 iduty1 vdd vss duty_detector
xa64    clk1 zero zero zero zero zero zero one int zero cmp2 iduty2 vdd vss duty_detector
xb26    clk1 zero one zero one one zero zero int one cmp3 iduty3 vdd vss duty_detector
xb64    clk1 zero zero zero zero zero zero one int one cmp4 iduty4 vdd vss duty_detector

* 53% at code 64, both chop states
xc64    clk2 zero zero zero zero zero zero one int zero cmp5 iduty5 vdd vss duty_detector
xd64    clk2 zero zero zero zero zero zero one int one cmp6 iduty6 vdd vss duty_detector

* Each output latch starts opposite to the expected decision, so a
* comparator that fails to resolve leaves a wrong duty_cmp.
.ic v(xa26.latch_q)=0 v(xa26.latch_qb)={vdd} v(xa64.latch_q)={vdd} v(xa64.latch_qb)=0
.ic v(xb26.latch_q)=0 v(xb26.latch_qb)={vdd} v(xb64.latch_q)={vdd} v(xb64.latch_qb)=0
.ic v(xc64.latch_q)=0 v(xc64.latch_qb)={vdd} v(xd64.latch_q)=0 v(xd64.latch_qb)={vdd}

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------

* logic input and wire on each duty_cmp
ccmp1   cmp1 0 5f
ccmp2   cmp2 0 5f
ccmp3   cmp3 0 5f
ccmp4   cmp4 0 5f
ccmp5   cmp5 0 5f
ccmp6   cmp6 0 5f

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
* 20 ps steps move a reading by under 0.03 points against 2 ps
tran 5p 187n 0 20p

* clock duty at VDD/2
let half = v(vdd)[0]/2
meas tran t1r when v(clk1)=$&half rise=40
meas tran t1f when v(clk1)=$&half fall=40
meas tran t1n when v(clk1)=$&half rise=41
meas tran t2r when v(clk2)=$&half rise=40
meas tran t2f when v(clk2)=$&half fall=40
meas tran t2n when v(clk2)=$&half rise=41
let d1 = (t1f-t1r)/(t1n-t1r)
let d2 = (t2f-t2r)/(t2n-t2r)
if d1 lt 0
  let d1 = d1+1
end
if d2 lt 0
  let d2 = d2+1
end

* integrated difference at the strobe, positive when the duty is above D(code)
meas tran qa26 find v(xa26.int_a) at=180n
meas tran qb26 find v(xa26.int_b) at=180n
meas tran qa64 find v(xa64.int_a) at=180n
meas tran qb64 find v(xa64.int_b) at=180n
meas tran ra26 find v(xb26.int_a) at=180n
meas tran rb26 find v(xb26.int_b) at=180n
meas tran ra64 find v(xb64.int_a) at=180n
meas tran rb64 find v(xb64.int_b) at=180n
meas tran sa64 find v(xc64.int_a) at=180n
meas tran sb64 find v(xc64.int_b) at=180n
meas tran ta64 find v(xd64.int_a) at=180n
meas tran tb64 find v(xd64.int_b) at=180n
let p26 = qb26-qa26
let p64 = qb64-qa64
let n26 = ra26-rb26
let n64 = ra64-rb64
let u64 = sb64-sa64
let w64 = ta64-tb64

* decisions, half a reference cycle after the strobe
meas tran c1 find v(cmp1) at=185n
meas tran c2 find v(cmp2) at=185n
meas tran c3 find v(cmp3) at=185n
meas tran c4 find v(cmp4) at=185n
meas tran c5 find v(cmp5) at=185n
meas tran c6 find v(cmp6) at=185n
let th = $&half
let cmp_low = (c1 gt th) and (c3 gt th) and (c5 gt th) and (c6 gt th)
let cmp_high = (c2 gt th) or (c4 gt th)

* scale, zero crossings and readings in percent
let lsbp = (p26-p64)/38
let lsbn = (n26-n64)/38
let lsb_mv = 500*(lsbp+lsbn)
let read47p = 40+0.15625*(26+p26/lsbp)
let read47n = 40+0.15625*(26+n26/lsbn)
let read53p = 40+0.15625*(64+u64/lsbp)
let read53n = 40+0.15625*(64+w64/lsbn)
let error_47 = (read47p+read47n)/2-100*d1
let error_53 = (read53p+read53n)/2-100*d2
let raw_47 = read47p-100*d1
let raw_53 = read53p-100*d2

* offset removed by the chop, as integrated voltage at the true duty
let offp = p26-lsbp*((100*d1-40)/0.15625-26)
let offn = n26-lsbn*((100*d1-40)/0.15625-26)
let offset_mv = 500*(offp-offn)

* supply per detector, bench iduty included
meas tran isup avg i(vdd) from=30n to=180n
let power_uw = -1e6*isup*v(vdd)[0]/6

let duty_47 = 100*d1
let duty_53 = 100*d2
let end_v = qa26
echo "cmp_low = $&cmp_low"
echo "cmp_high = $&cmp_high"
echo "lsb_mv = $&lsb_mv"
echo "offset_mv = $&offset_mv"
echo "error_47_pts = $&error_47"
echo "error_53_pts = $&error_53"
echo "unchopped_error_47_pts = $&raw_47"
echo "unchopped_error_53_pts = $&raw_53"
echo "duty_47_pct = $&duty_47"
echo "duty_53_pct = $&duty_53"
echo "int_a_end_v = $&end_v"
echo "power_uw = $&power_uw"
.endc

.end
