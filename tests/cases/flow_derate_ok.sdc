###############################################################################
# Created by write_sdc
###############################################################################
current_design redmul_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 10.0000 [get_ports {ref_clk}]
set_clock_transition 0.1500 [get_clocks {ref_clk}]
set_clock_uncertainty 0.1000 ref_clk
set_propagated_clock [get_clocks {ref_clk}]
set_input_delay 0.3000 -clock [get_clocks {ref_clk}] -min -add_delay [get_ports {cfg_addr[0]}]
set_input_delay 3.0000 -clock [get_clocks {ref_clk}] -max -add_delay [get_ports {cfg_addr[0]}]
set_false_path\
    -from [list [get_ports {en}]]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
