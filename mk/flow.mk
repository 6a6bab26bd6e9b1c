# cf_seq place and route, its routed netlist in SPICE, and the flow bench's tests

FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/cf_seq/base
FLOW_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: flow flow-spice flow-test

flow: $(FLOW_RESULTS)/6_final.odb flow-spice

# ORFS runs from our own work folder, so nothing lands in $(FLOW_HOME). It
# does not follow changes of its configuration, so every run starts afresh.
$(FLOW_RESULTS)/6_final.odb: rtl/cf_seq.sv $(wildcard flow/*)
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results)
	mkdir -p $(FLOW_WORK)
	$(MAKE) -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
	  WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=2 finish

# Routed netlist in SPICE, ports in the synthesised netlist's order
flow-spice: $(FLOW_WORK)/cf_seq.spice

$(FLOW_WORK)/cf_seq_routed.v: $(FLOW_RESULTS)/6_final.odb flow/routed_netlist.tcl
	FLOW_ODB=$< FLOW_NETLIST=$@ openroad -no_init -threads 1 -exit flow/routed_netlist.tcl \
	  > $(FLOW_WORK)/routed_netlist.log 2>&1 || { tail -n 5 $(FLOW_WORK)/routed_netlist.log; exit 1; }
	test -s $@

$(FLOW_WORK)/cf_seq_routed.json: $(FLOW_WORK)/cf_seq_routed.v
	TMPDIR=/tmp yosys -q -l $(FLOW_WORK)/routed_yosys.log -p \
	  'read_liberty -lib $(FLOW_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; read_verilog $<; hierarchy -check -top cf_seq; write_json $@'

$(FLOW_WORK)/cf_seq.spice: $(FLOW_WORK)/cf_seq_routed.json $(SEQ_SYN)/cf_seq.spice syn/spice_netlist.py
	python3 syn/spice_netlist.py $< $(FLOW_CELLS)/spice/sg13g2_stdcell.spice $@ \
	  --ports-like $(SEQ_SYN)/cf_seq.spice --title "routed by the stock flow, written by syn/spice_netlist.py"

flow-test:
	python3 tests/flow_report_test.py
