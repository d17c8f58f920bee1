create_clock -name ref_clk -period 10.0000 [get_ports {ref_clk}]
set_timing_derate -cell_check -early 0.9500
set_timing_derate -cell_check -late 1.0500
