source /opt/signoff/sdc.tcl

set clk_period 100.0
set port_share 0.2

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# EN1 to EN3, PD, RST_N and CMP are asynchronous to CLK, so the port budget is
# a plain share of the period, counted from the mean clock arrival.
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max [expr {$clk_period * $port_share}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $port_share}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
