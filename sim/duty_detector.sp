duty_detector shortest bench, one window at 47% and 53% duty

* ----------------------------------------------------------------------
* duty_detector.sp    One integration window at two duties
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------
.options method=trap

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------

* D(code) = 40% + code x 0.15625%, so codes 38 and 51 bracket 47%
* (45.94% and 47.97%) and codes 76 and 89 bracket 53% (51.88% and 53.91%)
.param period   = 625p
.param edge     = 30p
.param duty_lo  = 0.47
.param duty_hi  = 0.53
.param t_start  = 20n
.param window   = 160n
.param t_read   = 190n

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vdd     vdd 0 {vdd}
vss     vss 0 0

* The real bias cell does not yet source iduty, so each detector takes
* 10 uA in parallel with 1 Mohm from the bench. The bias cell is placed
* and enabled with its iduty output into a 50 kohm dummy load.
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

* 47% with codes 38 and 51, chop low
xlo38   clk1 zero one one zero zero one zero int zero cmp1 iduty1 vdd vss duty_detector
xlo51   clk1 one one zero zero one one zero int zero cmp2 iduty2 vdd vss duty_detector

* 53% with codes 76 and 89, chop high
xhi76   clk2 zero zero one one zero zero one int one cmp3 iduty3 vdd vss duty_detector
xhi89   clk2 one zero zero one one zero one int one cmp4 iduty4 vdd vss duty_detector

* Each output latch starts opposite to the expected decision, so a
* comparator that fails to resolve leaves a wrong duty_cmp.
.ic v(xlo38.latch_q)=0 v(xlo38.latch_qb)={vdd} v(xlo51.latch_q)={vdd} v(xlo51.latch_qb)=0
.ic v(xhi76.latch_q)=0 v(xhi76.latch_qb)={vdd} v(xhi89.latch_q)={vdd} v(xhi89.latch_qb)=0

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------

* logic input and wire on each duty_cmp
ccmp1   cmp1 0 5f
ccmp2   cmp2 0 5f
ccmp3   cmp3 0 5f
ccmp4   cmp4 0 5f

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
tran 5p 192n 0 10p

* clock duty at VDD/2 over the window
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

* integrated difference int_b - int_a at the strobe, positive above D(code)
meas tran va38 find v(xlo38.int_a) at=180n
meas tran vb38 find v(xlo38.int_b) at=180n
meas tran va51 find v(xlo51.int_a) at=180n
meas tran vb51 find v(xlo51.int_b) at=180n
meas tran va76 find v(xhi76.int_a) at=180n
meas tran vb76 find v(xhi76.int_b) at=180n
meas tran va89 find v(xhi89.int_a) at=180n
meas tran vb89 find v(xhi89.int_b) at=180n
let vd38 = vb38-va38
let vd51 = vb51-va51
let vd76 = vb76-va76
let vd89 = vb89-va89

* decisions
meas tran c38 find v(cmp1) at=190n
meas tran c51 find v(cmp2) at=190n
meas tran c76 find v(cmp3) at=190n
meas tran c89 find v(cmp4) at=190n
let th = $&half
let cmp_low = (c38 gt th) and (c76 gt th)
let cmp_high = (c51 gt th) or (c89 gt th)

* scale and zero crossing
let lsb1 = (vd38-vd51)/13
let lsb2 = (vd76-vd89)/13
let lsb_mv = 500*(lsb1+lsb2)
let zero1 = 38+vd38/lsb1
let zero2 = 76+vd76/lsb2
let error_47 = 40+zero1*0.15625-100*d1
let error_53 = 40+zero2*0.15625-100*d2
let off1 = vd38-lsb1*((100*d1-40)/0.15625-38)
let off2 = vd76-lsb2*((100*d2-40)/0.15625-76)
let offset_mv = 500*(off1+off2)

* supply per detector, bench iduty included
meas tran isup avg i(vdd) from=30n to=180n
let power_uw = -1e6*isup*v(vdd)[0]/4

let duty_47 = 100*d1
let duty_53 = 100*d2
let common_v = va38
echo "cmp_low = $&cmp_low"
echo "cmp_high = $&cmp_high"
echo "lsb_mv = $&lsb_mv"
echo "offset_mv = $&offset_mv"
echo "error_47_pts = $&error_47"
echo "error_53_pts = $&error_53"
echo "duty_47_pct = $&duty_47"
echo "duty_53_pct = $&duty_53"
echo "int_a_end_v = $&common_v"
echo "power_uw = $&power_uw"
.endc

.end
