TDC step, offset, range, dither trim and conversion time

* ----------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------
.options method=trap klu

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param tref0=0.05n tfb0=0.38n

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vdd   VDD   0 {vdd}
ven   en_s  0 {vdd}
ren   en_s  bias_en 1k

* 100 MHz reference from a 50 ohm source with slow edges
vref  ref_s 0 pulse(0 {vdd} {tref0} 300p 300p 4.7n 10n)
rref  ref_s ref_in 50

* feedback clock as the divider drives it, delay set by the sweep
vfb   fb_s  0 pulse(0 {vdd} {tfb0} 30p 30p 4.97n 10n)
rfb   fb_s  fb_clk 200

* dither code
vd0   d0_s  0 0
vd1   d1_s  0 0
vd2   d2_s  0 0
rd0   d0_s  dither0 1k
rd1   d1_s  dither1 1k
rd2   d2_s  dither2 1k

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xbias   bias_en ibias vbn vbp iduty VDD 0 bias
xrefbuf ref_in ref_clk VDD 0 ref_buffer
xtdc    ref_clk fb_clk dither0 dither1 dither2 tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 tdc_q16 tdc_q17 tdc_q18 tdc_q19 tdc_q20 tdc_q21 tdc_q22 tdc_q23 tdc_q24 tdc_q25 tdc_q26 tdc_q27 tdc_q28 tdc_q29 tdc_q30 tdc_q31 vbn vbp VDD 0 tdc

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* DCO and duty-detector mirror inputs
vib   ibias ibias_d 0
xib   ibias_d ibias_d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xid   iduty   iduty   0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* logic clock tree and capture flops
cclk  ref_clk 0 30f
cq0  tdc_q0  0 5f
cq1  tdc_q1  0 5f
cq2  tdc_q2  0 5f
cq3  tdc_q3  0 5f
cq4  tdc_q4  0 5f
cq5  tdc_q5  0 5f
cq6  tdc_q6  0 5f
cq7  tdc_q7  0 5f
cq8  tdc_q8  0 5f
cq9  tdc_q9  0 5f
cq10 tdc_q10 0 5f
cq11 tdc_q11 0 5f
cq12 tdc_q12 0 5f
cq13 tdc_q13 0 5f
cq14 tdc_q14 0 5f
cq15 tdc_q15 0 5f
cq16 tdc_q16 0 5f
cq17 tdc_q17 0 5f
cq18 tdc_q18 0 5f
cq19 tdc_q19 0 5f
cq20 tdc_q20 0 5f
cq21 tdc_q21 0 5f
cq22 tdc_q22 0 5f
cq23 tdc_q23 0 5f
cq24 tdc_q24 0 5f
cq25 tdc_q25 0 5f
cq26 tdc_q26 0 5f
cq27 tdc_q27 0 5f
cq28 tdc_q28 0 5f
cq29 tdc_q29 0 5f
cq30 tdc_q30 0 5f
cq31 tdc_q31 0 5f

* every latch starts high, so each cleared bit takes the slow path through xl1
.ic v(tdc_q0)=1.7 v(xtdc.xq0.qb)=0
.ic v(tdc_q1)=1.7 v(xtdc.xq1.qb)=0
.ic v(tdc_q2)=1.7 v(xtdc.xq2.qb)=0
.ic v(tdc_q3)=1.7 v(xtdc.xq3.qb)=0
.ic v(tdc_q4)=1.7 v(xtdc.xq4.qb)=0
.ic v(tdc_q5)=1.7 v(xtdc.xq5.qb)=0
.ic v(tdc_q6)=1.7 v(xtdc.xq6.qb)=0
.ic v(tdc_q7)=1.7 v(xtdc.xq7.qb)=0
.ic v(tdc_q8)=1.7 v(xtdc.xq8.qb)=0
.ic v(tdc_q9)=1.7 v(xtdc.xq9.qb)=0
.ic v(tdc_q10)=1.7 v(xtdc.xq10.qb)=0
.ic v(tdc_q11)=1.7 v(xtdc.xq11.qb)=0
.ic v(tdc_q12)=1.7 v(xtdc.xq12.qb)=0
.ic v(tdc_q13)=1.7 v(xtdc.xq13.qb)=0
.ic v(tdc_q14)=1.7 v(xtdc.xq14.qb)=0
.ic v(tdc_q15)=1.7 v(xtdc.xq15.qb)=0
.ic v(tdc_q16)=1.7 v(xtdc.xq16.qb)=0
.ic v(tdc_q17)=1.7 v(xtdc.xq17.qb)=0
.ic v(tdc_q18)=1.7 v(xtdc.xq18.qb)=0
.ic v(tdc_q19)=1.7 v(xtdc.xq19.qb)=0
.ic v(tdc_q20)=1.7 v(xtdc.xq20.qb)=0
.ic v(tdc_q21)=1.7 v(xtdc.xq21.qb)=0
.ic v(tdc_q22)=1.7 v(xtdc.xq22.qb)=0
.ic v(tdc_q23)=1.7 v(xtdc.xq23.qb)=0
.ic v(tdc_q24)=1.7 v(xtdc.xq24.qb)=0
.ic v(tdc_q25)=1.7 v(xtdc.xq25.qb)=0
.ic v(tdc_q26)=1.7 v(xtdc.xq26.qb)=0
.ic v(tdc_q27)=1.7 v(xtdc.xq27.qb)=0
.ic v(tdc_q28)=1.7 v(xtdc.xq28.qb)=0
.ic v(tdc_q29)=1.7 v(xtdc.xq29.qb)=0
.ic v(tdc_q30)=1.7 v(xtdc.xq30.qb)=0
.ic v(tdc_q31)=1.7 v(xtdc.xq31.qb)=0

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
save VDD vib#branch ref_clk fb_clk xtdc.f0 tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11 tdc_q12 tdc_q13 tdc_q14 tdc_q15 tdc_q16 tdc_q17 tdc_q18 tdc_q19 tdc_q20 tdc_q21 tdc_q22 tdc_q23 tdc_q24 tdc_q25 tdc_q26 tdc_q27 tdc_q28 tdc_q29 tdc_q30 tdc_q31
op

* bias current and supply at the operating point
let ibias_ua = i(vib)*1e6
let vsup = v(VDD)
let vhalf = v(VDD)/2
set ibias = $&ibias_ua
set vs = $&vsup
set vh = $&vhalf

* centre the sweep on the reference edge at the TDC input
tran 2p 1n 0 5p
meas tran tr0 when v(ref_clk)=$vh rise=1
let fbt = tr0 - 18p
set fb0 = $&fbt
destroy all

* sweep of the feedback delay at dither 0
* The 5 ps maximum step is left to the truncation-error control at the edges, and a 2 ps
* limit moved the line delays by under 0.1 ps. Each run ends past the falling reference
* edge, so a bit that moves in the capture window shows in latest_bit_ns.
set delays = ( -150p -137.5p -125p -112.5p -100p -87.5p -75p -62.5p -50p -37.5p -25p -12.5p 0 12.5p 25p 37.5p 50p 62.5p 75p 87.5p 100p 112.5p 125p 137.5p 150p )
set dlist = ( )
set clist = ( )
set tlast = 0
set stop0 = 0
foreach td $delays
  let tfb = $fb0 + $td
  alter @vfb[pulse] = [ 0 $vs $&tfb 30p 30p 4.97n 10n ]
  tran 2p 5.6n 0 5p
  meas tran tr when v(ref_clk)=$vh rise=1
  meas tran tf when v(fb_clk)=$vh rise=1
  meas tran ts when v(xtdc.f0)=$vh fall=1
  let tcap = tr + 4.5n
  let n = length(time)
  let code = 0
  let late = 0
  let k = 0
  while k < 32
    meas tran bit find v(tdc_q$&k) at=$&tcap
    let code = code + (bit gt $vh)
    let b = v(tdc_q$&k) gt $vh
    let db = abs(b[1,n-1] - b[0,n-2])
    let late = max(late, vecmax(time[1,n-1]*db))
    let k = k + 1
  end
  let d = tf - tr
  let late = late - tr
  echo point $&d $&code $&late
  set dlist = ( $dlist $&d )
  set clist = ( $clist $&code )
  let tlv = max($tlast, late)
  set tlast = $&tlv
  if $td = 0
    let s0 = ts - tr
    set stop0 = $&s0
  end
  destroy all
end

* dither trim, all three bits set
alter @vfb[pulse] = [ 0 $vs $fb0 30p 30p 4.97n 10n ]
alter vd0 dc = $vs
alter vd1 dc = $vs
alter vd2 dc = $vs
tran 2p 5.6n 0 5p
meas tran tr when v(ref_clk)=$vh rise=1
meas tran ts when v(xtdc.f0)=$vh fall=1
let dither_lsb_ps = (ts - tr - $stop0)/7*1e12

* least-squares slope over the unsaturated codes
let sw = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let lo = 1
let hi = -1
let seen = 0
let i = 0
foreach c $clist
  let dd = 0
  let j = 0
  foreach x $dlist
    if j = i
      let dd = $x
    end
    let j = j + 1
  end
  if $c >= 2
    if $c <= 30
      let sw = sw + 1
      let sx = sx + dd
      let sy = sy + $c
      let sxx = sxx + dd*dd
      let sxy = sxy + dd*$c
    end
  end
  if i = 0
    let lo = dd
  end
  if $c >= 32
    let lo = dd
  end
  if seen = 0
    let hi = dd
  end
  if $c <= 0
    let seen = 1
  end
  let i = i + 1
end
let slope = (sw*sxy - sx*sy)/(sw*sxx - sx*sx)
let icpt = (sy - slope*sx)/sw
let d16 = (16 - icpt)/slope
let step_ps = -1e12/slope
let offset_ps = d16*1e12
let range_ps = min(d16 - lo, hi - d16)*1e12
let latest_bit_ns = $tlast*1e9
echo "step_ps = $&step_ps"
echo "offset_ps = $&offset_ps"
echo "range_ps = $&range_ps"
echo "latest_bit_ns = $&latest_bit_ns"
echo "dither_lsb_ps = $&dither_lsb_ps"
echo "ibias_ua = $ibias"
.endc

.end
