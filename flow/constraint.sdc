create_clock -name clk -period 5.0 [get_ports clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port delays count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rdata is the macro's Q, valid at the specification's read access time at 1.08 V
set_input_delay {*}$outside 3.5 [get_ports {rdata[*]}]
set_input_delay {*}$outside 1.0 [get_ports {rst_n start}]

# outputs
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
