# Routed cf_seq as Verilog, fill cells left out because they hold no devices
read_db $::env(FLOW_ODB)
write_verilog -remove_cells {sg13g2_fill_1 sg13g2_fill_2} $::env(FLOW_NETLIST)
