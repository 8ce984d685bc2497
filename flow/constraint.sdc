# Logic timing constraints
# The platform's units are ps and fF.
current_design jarlo_ctrl

# The reference: 250 MHz (the specification's reference rate), 4 ns.
set ref_period 4000
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Derate every cell and wire delay by 5 %, on clock and data paths alike (library setup and hold times are
# not derated). The flow reads this file again at every step, so its repair works to the derated timing too.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# fdiv: the divided ring, 250 MHz when locked. The logic crosses between it and the reference only through
# its two-flop readers (the Gray slip counter read on the falling reference edge; the reference's Gray
# count read by fdiv), so the two clocks are timed as asynchronous groups.
create_clock -name fdiv -period $ref_period [get_ports fdiv]
set_clock_groups -asynchronous -group {ref_clk} -group {fdiv}

# rst_n is asserted at once and released through the logic's own two flops on the reference.
set_false_path -from [get_ports rst_n]

# Everything else is taken or launched on the reference edge, with a fifth of the period outside the block:
# ndiv and the register port (sampled by flops), the counter's words (still when read) and `late`; the
# outputs drive the analog leaves' controls.
set io_delay [expr {0.2 * $ref_period}]
set_input_delay  $io_delay -clock ref_clk [get_ports {ndiv[*] reg_we reg_addr[*] reg_wdata[*] cnt[*] qs[*] qe[*] late}]
set_output_delay $io_delay -clock ref_clk [all_outputs]
set_input_transition 20 [get_ports {ndiv[*] reg_we reg_addr[*] reg_wdata[*] cnt[*] qs[*] qe[*] late rst_n}]
set_load 2 [all_outputs]
