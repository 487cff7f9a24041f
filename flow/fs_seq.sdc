# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]

# PORTS
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EXTERNAL DELAYS
# Once the tree is built, the delays count from the registers' mean clock arrival at each corner,
# so the tree's latency is not charged to the ports.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
