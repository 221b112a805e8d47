# ----------------------------------------------------------------------
# esk_ctrl.sdc    Timing constraints of the loop logic
# ----------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------
set clk_period 10.0

create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
set_clock_uncertainty -setup 0.10 [get_clocks ref_clk]
set_clock_uncertainty -hold  0.05 [get_clocks ref_clk]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival ref_clk]

# ----------------------------------------------------------------------
# TDC word
# ----------------------------------------------------------------------
# The conversion starts on the rising edge and its last bit settles 2 to
# 4 ns later. The word is captured on the falling edge.
set_input_delay {*}$outside -max 4.0 [get_ports tdc_q*]
set_input_delay {*}$outside -min 2.0 [get_ports tdc_q*]

# ----------------------------------------------------------------------
# Register port
# ----------------------------------------------------------------------
set apb_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set apb_outputs [get_ports {prdata* pready pslverr}]

set_input_delay  {*}$outside -max 3.0 $apb_inputs
set_input_delay  {*}$outside -min 0.5 $apb_inputs
set_output_delay {*}$outside -max 3.0 $apb_outputs
set_output_delay {*}$outside -min 0.0 $apb_outputs

# ----------------------------------------------------------------------
# Analog controls
# ----------------------------------------------------------------------
# The trim pins move on the falling edge and must settle 2 ns ahead of
# the next conversion.
set analog_outputs [get_ports {fine* coarse* tail* dco_en bias_en div_hold mon_en
                               dither* duty_code* duty_int duty_chop lock}]

set_output_delay {*}$outside -max 2.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# ----------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------
# rst_n and duty_cmp enter through two-flop synchronizers, so their paths
# keep a bound of half a period and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n duty_cmp}]
set_false_path -hold -from [get_ports {rst_n duty_cmp}]

# ----------------------------------------------------------------------
# Feedback clock
# ----------------------------------------------------------------------
# The band search counts fb_clk in its own domain and reads the count as a
# Gray code through two flops, so the crossing needs only a bound of half
# a period on the skew between the code's bits, and no hold check.
create_clock -name fb_clk -period $clk_period [get_ports fb_clk]

set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
