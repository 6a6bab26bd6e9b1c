* The leaves, for a configuration of kind analog that lists only one of them.
* ngspice keeps the first definition, and the listed leaf's comes first.
.include $ROOT/build/netlist/cf_rcnet.spice
.include $ROOT/build/netlist/cf_c1bank.spice
.include $ROOT/build/netlist/cf_c2bank.spice
.include $ROOT/build/netlist/cf_order.spice
.include $ROOT/build/extracted/cf_opamp_merged.spice
