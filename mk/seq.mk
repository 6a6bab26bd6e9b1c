# cf_seq synthesis and logic tests

SEQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_SYN := build/syn

.PHONY: syn test-seq

syn: $(SEQ_SYN)/cf_seq.spice $(SEQ_SYN)/cf_seq.v

$(SEQ_SYN)/cf_seq.v $(SEQ_SYN)/cf_seq.json &: rtl/cf_seq.sv syn/cf_seq.tcl
	mkdir -p $(SEQ_SYN)
	TMPDIR=/tmp yosys -q -l $(SEQ_SYN)/yosys.log -c syn/cf_seq.tcl

$(SEQ_SYN)/cf_seq.spice: $(SEQ_SYN)/cf_seq.json syn/spice_netlist.py
	python3 syn/spice_netlist.py $< $(SEQ_CELLS)/spice/sg13g2_stdcell.spice $@

test-seq:
	tests/seq/run.sh
