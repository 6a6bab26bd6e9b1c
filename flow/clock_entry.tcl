# Clock entry kept as drawn in the RTL
# A dont_touch instance is skipped by global_connect, so the supplies are
# connected here first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells {u_clock_entry u_clock_stop}]
set_dont_touch [get_nets {clk}]
