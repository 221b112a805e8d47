dco_buffer: tank load, clock duty and delay of the DCO buffers
* ----------------------------------------------------------------------
* dco_buffer.sp    Tank buffer input load, duty and delay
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
.param enable    = 12n

* ----------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------
* The dividers are powered up after t = 0, so that the operating point does
* not have to solve their loops with both clock phases at mid-rail.
vbuf    vdd_buf   0  {vdd}
vload   vdd_load  0  pwl(0 0 100p 0 300p {vdd})
vmid    mid       0  {vdd/2}

* tank-like drive, as in the outdiv bench, with an AC drive for the small-signal load
vsp     drive_p   mid  sin(0  {drive}  {fdco}  0  0  0)    ac 1
vsn     drive_n   mid  sin(0  {drive}  {fdco}  0  0  180)  ac 1 180
rsp     drive_p   tank_p  {rsource}
rsn     drive_n   tank_n  {rsource}
ctp     tank_p    0    {ctank}
ctn     tank_n    0    {ctank}
ltp     tank_p    mid  {ltank}
ltn     tank_n    mid  {ltank}
rtp     tank_p    mid  {rtank}
rtn     tank_n    mid  {rtank}

* current probes into the buffer
vprp    tank_p    pin_p  0
vprn    tank_n    pin_n  0

* feedback divider running, monitor enabled after 12 ns
vhold   div_hold  0    0
ven     en_src    0    pwl(0 0 {enable} 0 {enable+50p} {vdd})
ren     en_src    mon_en  1k

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xdut    pin_p pin_n fbk_p fbk_n out_p out_n vdd_buf 0 dco_buffer

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------
xtspc   fbk_p fbk_n div_hold d2 vdd_load 0 div2_tspc
xout    out_p out_n mon_en clk_out mon_clk vdd_load 0 out_div2

* div16 clock input, spine input and monitor counter
cd2     d2        0    8f
cspine  clk_out   0    200f
cmon    mon_clk   0    10f

* ----------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------
* input_ff and input_kohm are the large-signal load on tank_p as a parallel
* capacitance and resistance, from the fundamentals of the probe current and
* the tank voltage over 20 DCO cycles. input_ac_ff is the small-signal
* capacitance at the bias point. duty_pct, delay_ps and skew_ps are taken on
* out_p and out_n against the differential tank crossing, at VDD/2. The
* out_div2 load alternates between DCO cycles, so skew_ps is the mean of two.

* ----------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------
.control
set num_threads=1

* small-signal load at 3.2 GHz
ac lin 1 3.2e9 3.2e9
let admittance = i(vprp)/v(tank_p)
let input_ac   = imag(admittance)/(2*pi*3.2e9)/1e-15
echo input_ac_ff = $&input_ac

tran 3.125p 34n 0 3.125p
let half     = vdd_buf[0]/2
let omega    = 2*pi*3.2e9

* fundamental of tank_p and of its probe current over cycles 20 to 40
let t_start  = 20/3.2e9
let t_stop   = 40/3.2e9
let v_cos    = (v(tank_p) - v(mid))*cos(omega*time)
let v_sin    = (v(tank_p) - v(mid))*sin(omega*time)
let i_cos    = i(vprp)*cos(omega*time)
let i_sin    = i(vprp)*sin(omega*time)
meas tran v_c integ v_cos from=$&t_start to=$&t_stop
meas tran v_s integ v_sin from=$&t_start to=$&t_stop
meas tran i_c integ i_cos from=$&t_start to=$&t_stop
meas tran i_s integ i_sin from=$&t_start to=$&t_stop
let input    = (v_s*i_c - v_c*i_s)/(v_c*v_c + v_s*v_s)/omega/1e-15
let loss     = (v_c*v_c + v_s*v_s)/(i_c*v_c + i_s*v_s)/1e3
let amplitude = 2*sqrt(v_c*v_c + v_s*v_s)/(t_stop - t_start)

* out_p duty, delay and skew over ten DCO cycles
let tank_diff = v(tank_p) - v(tank_n)
let high     = 0
let k        = 20
while k lt 30
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(out_p)=$&half rise=$&k
  meas tran t_fall when v(out_p)=$&half fall=1 td=$&t_rise
  if (t_rise lt 0) or (t_fall lt t_rise)
    echo failed_edges = 1
    quit 1
  end
  let high = high + t_fall - t_rise
  let k = k + 1
end
meas tran t_first when v(out_p)=$&half rise=20
meas tran t_last  when v(out_p)=$&half rise=30
let duty     = 100*high/(t_last - t_first)
let t_back   = t_first - 312.5e-12
meas tran t_cross when tank_diff=0 rise=1 td=$&t_back
let t_near   = t_first - 100e-12
meas tran t_nfall when v(out_n)=$&half fall=1 td=$&t_near
meas tran t_next when v(out_p)=$&half rise=21
let t_near   = t_next - 100e-12
meas tran t_nnext when v(out_n)=$&half fall=1 td=$&t_near
let delay    = (t_first - t_cross)/1e-12
let skew     = (t_nfall - t_first + t_nnext - t_next)/2e-12

* monitor output, held low before the enable and at 100 MHz after it
meas tran mon_idle max v(mon_clk) from=1n to=12n
let idle_ok  = mon_idle lt 0.1
meas tran t_mon1 when v(mon_clk)=$&half rise=1 td=12n
meas tran t_mon2 when v(mon_clk)=$&half rise=2 td=12n
let mon_freq = 1/(t_mon2 - t_mon1)/1e6

meas tran i_buf avg i(vbuf) from=$&t_start to=$&t_stop
let power    = -1e3*i_buf*vdd_buf[0]
echo input_ff = $&input
echo input_kohm = $&loss
echo tank_peak_v = $&amplitude
echo duty_pct = $&duty
echo delay_ps = $&delay
echo skew_ps = $&skew
echo mon_idle_ok = $&idle_ok
echo mon_clk_mhz = $&mon_freq
echo power_mw = $&power
.endc

.end
