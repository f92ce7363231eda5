current_design host_phy
create_clock -name hclk -period 2000.0000 [get_ports {hclk}]
create_clock -name ck2 -period 500.0000 [get_ports {ck2}]
set_propagated_clock [get_clocks {ck2}]
set_propagated_clock [get_clocks {hclk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
