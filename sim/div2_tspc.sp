div2_tspc: feedback divide-by-two, hold and restart
* ----------------------------------------------------------------------
* div2_tspc.sp    TSPC divider hold and restart from the tank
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
.param release   = 3.05n

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* The dividers are powered up after t = 0, so that the operating point does
* not have to solve their loops with the clock at mid-rail.
vbuf    vdd_buf   0  {vdd}
vtspc   vdd_tspc  0  pwl(0 0 100p 0 300p {vdd})
vdiv    vdd_div   0  pwl(0 0 100p 0 300p {vdd})
vmid    mid       0  {vdd/2}

* tank-like drive, as in the outdiv bench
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

* div_hold held from the start, released between two DCO edges
vhold   hold_src  0  pwl(0 {vdd} {release} {vdd} {release+50p} 0)
rhold   hold_src  div_hold 1k

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xbuf    tank_p tank_n fbk_p fbk_n out_p out_n vdd_buf 0 dco_buffer
xdut    fbk_p fbk_n div_hold d2 vdd_tspc 0 div2_tspc
xdiv    d2 div_hold fb_clk vdd_div 0 div16

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------
* clock inputs of out_div2 and the TDC start input
coutp   out_p     0    10f
coutn   out_n     0    10f
cstart  fb_clk    0    20f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* hold_ok is 1 when d2 stays high within 50 mV from 1 to 3 ns while fbk_p
* toggles rail to rail.
* release_cycles counts fbk_p rising edges from the release to the d2 edge
* that starts fb_clk, and ratio counts them over one fb_clk period.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1
tran 6.25p 24n 0 6.25p

let supply   = vdd_buf[0]
let half     = supply/2
* t_free repeats the release parameter, to the middle of the hold edge
let t_free   = 3.05e-9 + 25e-12
meas tran d2_max max v(d2) from=1n to=3n
meas tran d2_min min v(d2) from=1n to=3n
meas tran clk_max max v(fbk_p) from=1n to=3n
meas tran clk_min min v(fbk_p) from=1n to=3n
let running  = (clk_max - clk_min) gt (0.8*supply)
let hold_ok  = running * (d2_min gt (supply - 0.05)) * ((d2_max - d2_min) lt 0.05)

meas tran t_fb1 when v(fb_clk)=$&half rise=1 td=$&t_free
meas tran t_fb2 when v(fb_clk)=$&half rise=2 td=$&t_free
let t_back1  = t_fb1 - 625e-12
let t_back2  = t_fb2 - 625e-12
meas tran t_d2a when v(d2)=$&half rise=1 td=$&t_back1
meas tran t_d2b when v(d2)=$&half rise=1 td=$&t_back2

* rising fbk_p edges inside a window, counted on the sampled waveform
let above    = v(fbk_p) gt half
let count    = length(above)
let last     = count - 1
let before   = last - 1
let rising   = (above[1,$&last] - above[0,$&before]) gt 0
let stamp    = time[1,$&last]
let inside1  = (stamp gt t_free) * (stamp lt t_d2a)
let inside2  = (stamp gt t_d2a) * (stamp lt t_d2b)
let cycles   = mean(rising*inside1)*length(rising)
let ratio    = mean(rising*inside2)*length(rising)

meas tran t_r1 when v(d2)=$&half rise=4 td=$&t_free
meas tran t_r2 when v(d2)=$&half rise=12 td=$&t_free
let freq     = 8/(t_r2 - t_r1)/1e9
let t_back3  = t_d2a - 312.5e-12
meas tran t_clk when v(fbk_p)=$&half rise=1 td=$&t_back3
let delay    = (t_d2a - t_clk)/1e-12
meas tran i_tspc avg i(vtspc) from=$&t_fb1 to=$&t_fb2
let power    = -1e3*i_tspc*supply
echo freq_ghz = $&freq
echo hold_ok = $&hold_ok
echo release_cycles = $&cycles
echo ratio = $&ratio
echo delay_ps = $&delay
echo power_mw = $&power
.endc

.end
