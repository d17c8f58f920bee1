# REDMUL control logic constraints

# Reference clock at the top of the reference range
create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
set_clock_uncertainty 0.1 [get_clocks ref_clk]
set_clock_transition 0.15 [get_clocks ref_clk]

# Apply a 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drive and load at the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Constrain the register port and the detector's flags, both launched from the reference
set data_inputs [get_ports {cfg_we cfg_addr[*] cfg_wdata[*] slow_q lag_q far_q}]
set_input_delay -clock ref_clk -max 3.0 $data_inputs
set_input_delay -clock ref_clk -min 0.3 $data_inputs
set_output_delay -clock ref_clk -max 3.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# The divider's window is asynchronous and meets two-flop synchronisers on both edges, so its
# wire to the first stages is bounded and it has no hold check
set_input_delay -clock ref_clk 0.0 [get_ports {win en}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports win]
set_false_path -hold -from [get_ports win]

# en is asynchronous: it clears the reset synchroniser at once, and its release is retimed there
set_false_path -from [get_ports en]
