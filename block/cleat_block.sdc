# cleat_block has no register, so its clock is virtual: every path runs from a port to a port,
# CLK through the hand-built tree of cleat_clkbuf_2 included, and CTS has no sink to build for
# (a clock on the CLK port would make CTS rebuild the tree around its dont_touch buffers).
# 3 ns leaves room at the slow corner for the longest path, CLK through the SET filter,
# whose delay stage alone takes about a nanosecond there.
create_clock -name clk -period 3.0
set_clock_uncertainty 0.05 [get_clocks clk]
set_input_delay 0.2 -clock clk [all_inputs]
set_output_delay 0.2 -clock clk [all_outputs]
set_driving_cell -lib_cell cleat_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
