# Host side timing
current_design host_phy

# Clocks in ps; ck2 is the gated, divided strobe and has no fixed phase to hclk
create_clock -name hclk -period 2000 [get_ports hclk]
create_clock -name ck2 -period 500 [get_ports ck2]

# Derate every delay by 5% at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Give the outside a fifth of the period at every port
set io_share 0.2
set_input_delay [expr {2000 * $io_share}] -clock hclk \
  [get_ports {rst_n psel penable pwrite paddr* pwdata* idle_req wake_req}]
set_output_delay [expr {2000 * $io_share}] -clock hclk [all_outputs]

# Demux q0 changes after the rising edge of ck2 and q1 after the falling edge, so each input has
# half a period to the edge that captures it.
set_input_delay [expr {500 * $io_share}] -clock ck2 [get_ports {r0* f0*}]
set_input_delay [expr {500 * $io_share}] -clock ck2 -clock_fall [get_ports {r1* f1*}]

# Comparator outputs are asynchronous and enter through two-flop synchronisers
set_false_path -from [get_ports cmp*]

# Crossings between hclk and ck2, bounded or cut at the synchroniser's first stage

# Hold has no meaning between unrelated clocks, and only the bounds below are checked across them.
set_false_path -hold -from [get_clocks hclk] -to [get_clocks ck2]
set_false_path -hold -from [get_clocks ck2] -to [get_clocks hclk]

# The FIFO write pointer crosses in Gray code once a word, so its bits must arrive within one ck2
# period of each other.
set_max_delay 500 -ignore_clock_latency -from [get_clocks ck2] -to [get_cells u_fifo.seen_meta*]

# A stored word is read at least two hclk periods after its pointer is seen, so one ck2 period
# bounds its path with room.
set_max_delay 500 -ignore_clock_latency -from [get_clocks ck2] -to [get_cells u_fifo.read_data*]

# The gated edge count moves in Gray code at every ck2 edge, so its bits must arrive within half a
# ck2 period of each other. Synthesis merges its top bit with the binary count's, so the bound
# names the receiving stage.
set_max_delay 250 -ignore_clock_latency -from [get_clocks ck2] -to [get_cells u_seq.edges_meta*]

# Lock status and the align request are single bits into two-flop synchronisers
set_max_delay 500 -ignore_clock_latency -from [get_clocks ck2] -to [get_cells u_seq.locked_meta*]
set_max_delay 500 -ignore_clock_latency -from [get_clocks hclk] -to [get_cells u_capture.align_meta*]

# The gate's reset synchroniser is cleared at once and released on ck2, so the release of open is
# not timed into it.
set_false_path -from [get_clocks hclk] -to [get_cells {u_capture.rst_meta* u_capture.running*}]
