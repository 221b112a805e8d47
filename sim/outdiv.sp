outdiv: output clock duty at the spine input
* ----------------------------------------------------------------------
* outdiv.sp    Output divider duty from a tank-like source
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
.param fdco      = 3.2e9
.param peak      = 0.6
.param rsource   = 50
.param ctank     = 4.95e-12
.param rtank     = 110
.param ltank     = {1/((6.2831853*fdco)**2*ctank)}
.param drive     = {peak*(rsource+rtank)/rtank}

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* The divider supply ramps up after t = 0. At the operating point both clock
* phases sit at mid-rail, and the toggle loop of out_div2 then has no clean
* solution, which stalled one mismatch sample at ff_cold.
vbuf    vdd_buf   0  {vdd}
vdiv    vdd_div   0  pwl(0 0 100p 0 300p {vdd})
vmid    mid       0  {vdd/2}

* Each side is a parallel tank at 3.2 GHz (4.95 pF, 110 ohm) fed from a sine
* through 50 ohm, so the buffer's kick-back is filtered as in the DCO.
vsp     drive_p   mid  sin(0  {drive}  {fdco}  0  0  0)
vsn     drive_n   mid  sin(0  {drive}  {fdco}  0  0  180)
rsp     drive_p   tank_p  {rsource}
rsn     drive_n   tank_n  {rsource}
ctp     tank_p    0    {ctank}
ctn     tank_n    0    {ctank}
ltp     tank_p    mid  {ltank}
ltn     tank_n    mid  {ltank}
rtp     tank_p    mid  {rtank}
rtn     tank_n    mid  {rtank}

* monitor enabled through its driver resistance
ven     en_src    0    {vdd}
ren     en_src    mon_en  1k

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xbuf    tank_p tank_n fbk_p fbk_n out_p out_n vdd_buf 0 dco_buffer
xdiv    out_p out_n mon_en clk_out mon_clk vdd_div 0 out_div2

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------
* spine input and monitor counter; the idle feedback pair sees a TSPC clock
cspine  clk_out   0    200f
cmon    mon_clk   0    10f
cfbkp   fbk_p     0    12f
cfbkn   fbk_n     0    12f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* The duty is the mean over output cycles 4 to 14, after the tank has rung up.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
tran 3.125p 9.2n 0 3.125p

let half   = vdd_buf[0]/2
let first  = 4
let last   = 14
let high   = 0
let k      = first
while k lt last
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(clk_out)=$&half rise=$&k
  meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_rise
  if (t_rise lt 0) or (t_fall lt t_rise)
    echo failed_edges = 1
    quit 1
  end
  let high = high + t_fall - t_rise
  let k = k + 1
end
meas tran t_start when v(clk_out)=$&half rise=$&first
meas tran t_stop  when v(clk_out)=$&half rise=$&last
let span   = t_stop - t_start
let duty   = 100*high/span
let freq   = (last - first)/span/1e9
meas tran i_div avg i(vdiv) from=$&t_start to=$&t_stop
meas tran i_buf avg i(vbuf) from=$&t_start to=$&t_stop
let p_div  = -1e3*i_div*vdd_buf[0]
let p_buf  = -1e3*i_buf*vdd_buf[0]
echo duty_pct = $&duty
echo freq_ghz = $&freq
echo power_mw = $&p_div
echo buffer_power_mw = $&p_buf

* ngspice reports the analysis time on the wall clock only, which bounds the
* CPU time from above when other runs share the core
rusage time
.endc

.end
