# Memory side timing
current_design mem_phy

# Clocks in ps, from one divider, with clk rising at every fourth rising edge of ck2
create_clock -name clk -period 2000 [get_ports clk]
create_clock -name ck2 -period 500 [get_ports ck2]

# Derate every delay by 5% at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Give the outside a fifth of the period at every port
set io_share 0.2
set_input_delay [expr {2000 * $io_share}] -clock clk [get_ports {rst_n sb_cmd* tx_data*}]
set_output_delay [expr {2000 * $io_share}] -clock clk [get_ports {tx_take tx_en}]
set_output_delay [expr {500 * $io_share}] -clock ck2 [get_ports tx_q*]

# The 2 GHz side leaves reset through its own two-flop synchroniser, so the release of rst_n is
# not timed into it.
set_false_path -from [get_ports rst_n] -to [get_cells u_serializer.rst2_*]
