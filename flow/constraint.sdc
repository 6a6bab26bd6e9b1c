# cf_seq timing

current_design cf_seq

# Clock
# clk is timed from the entry gate's output, where the flops' tree begins.
# clk itself loads only that gate. The flops take the rising edge of the
# gated clock, which is the falling edge of clk.
create_clock -name clk -period 25.0 [get_pins u_clock_entry/Y]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
