Bias currents, starving voltages and start-up

* ----------------------------------------------------------------------
* Options
* ----------------------------------------------------------------------
.options method=trap

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
vdd   VDD   0 {vdd}

* enable from the sequencer, released at 100 ns
ven   en_s  0 pulse(0 {vdd} 100n 1n 1n 20u 40u)
ren   en_s  bias_en 1k

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xbias bias_en ibias vbn vbp iduty VDD 0 bias

* ----------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------
* DCO and duty-detector mirror inputs
vib   ibias ibias_d 0
xib   ibias_d ibias_d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vid   iduty iduty_d 0
xid   iduty_d iduty_d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate capacitance of the TDC starving devices
cvbn  vbn 0 1p
cvbp  vbp 0 2.2p

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
tran 0.1n 15u 0 1n
* Currents are averaged over the last 200 ns, because trapezoidal integration leaves an
* alternating error in the capacitive current of a quiet node.
meas tran ib_end avg i(vib) from=14.7u to=14.9u
meas tran id_end avg i(vid) from=14.7u to=14.9u
meas tran vn_end find v(vbn) at=14.9u
meas tran vp_end find v(vbp) at=14.9u
let half = v(VDD)[0]/2
let settle = 0.9*ib_end
let vn_90 = 0.9*vn_end
meas tran t_en when v(bias_en)=$&half rise=1
meas tran t_ib when i(vib)=$&settle rise=1
meas tran t_vn when v(vbn)=$&vn_90 rise=1
let ibias_ua = ib_end*1e6
let iduty_ua = id_end*1e6
let vbn_v = vn_end
let vbp_v = vp_end
let startup_ns = (max(t_ib, t_vn) - t_en)*1e9
echo "ibias_ua = $&ibias_ua"
echo "iduty_ua = $&iduty_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "startup_ns = $&startup_ns"
.endc

.end
