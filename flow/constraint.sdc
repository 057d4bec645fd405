# ==============================================================================
# constraint.sdc  clocks, ports and crossings of the conversion control
# ==============================================================================

source /opt/signoff/sdc.tcl

set clk_period   30517.578
set osc_period   2000.0
set port_share   0.2
set input_min    0.5
set output_load  0.02

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# The oscillators run up to about 300 kHz, and 2000 ns leaves margin on that.

create_clock -name clk   -period $clk_period [get_ports clk]
create_clock -name osc_p -period $osc_period [get_ports osc_p]
create_clock -name osc_v -period $osc_period [get_ports osc_v]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set data_inputs [get_ports {rst_n start n[*] mode[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load $output_load [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$clk_period * $port_share}] $data_inputs
set_input_delay  {*}$outside -min $input_min $data_inputs
set_output_delay {*}$outside -max [expr {$clk_period * $port_share}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# The gate enters each oscillator domain through two flip-flops. The clear is
# asynchronous and is released only with the gate low, when every oscillator
# register already holds its cleared value. The hold registers are read three
# clk periods after the window closes, and they load within two oscillator
# periods of the close. No crossing has a hold relation, so hold is false, and
# every data path is bounded by one oscillator period without clock latency.

set_max_delay $osc_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks {osc_p osc_v}]
set_max_delay $osc_period -ignore_clock_latency -from [get_clocks {osc_p osc_v}] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {osc_p osc_v}]
set_false_path -hold -from [get_clocks {osc_p osc_v}] -to [get_clocks clk]
