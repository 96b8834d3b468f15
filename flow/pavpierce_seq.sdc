# pavpierce_seq constraints

set clk_period 31.25

# 32 MHz reference clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Budget the ports for a controller on the same clock. The minimum input delay of zero leaves the hold check
# no credit for the controller's own clock-to-output time.
set inputs [get_ports {run rst_n}]
set_input_delay -max [expr {0.4 * $clk_period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_output_delay -max [expr {0.4 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
