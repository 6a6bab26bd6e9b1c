# cf_seq's RTL compiled by Verilator for d_cosim in the macro benches

COSIM := build/cosim
COSIM_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
COSIM_SOURCES := benches/logic/cf_seq_cosim.v benches/logic/cf_seq_cosim.vlt rtl/cf_seq.sv

.PHONY: cosim

cosim: $(COSIM)/cf_seq_cosim.so

# kit cells without their specify blocks, prepared as for Icarus
$(COSIM)/sg13g2_stdcell.v: benches/logic/icarus.sh
	mkdir -p $(COSIM)
	bash -c '. benches/logic/icarus.sh && prepare_cells $(COSIM)'

# vlnggen names the library after the first .v file and builds it in the
# current folder. It exits 0 even when Verilator stops, so the library is
# removed first and its presence is the test.
$(COSIM)/cf_seq_cosim.so: $(COSIM_SOURCES) $(COSIM)/sg13g2_stdcell.v
	rm -rf $@ $(COSIM)/cf_seq_cosim_obj_dir
	cd $(COSIM) && ngspice $(VLNGGEN) $(abspath $(COSIM_SOURCES)) sg13g2_stdcell.v \
	  $(COSIM_CELLS)/sg13g2_udp.v < /dev/null > vlnggen.log 2>&1
	@if [ ! -s $@ ] || grep -q '^%\(Warning\|Error\)' $(COSIM)/vlnggen.log; then \
	  cat $(COSIM)/vlnggen.log; rm -f $@; echo "vlnggen did not build $@"; exit 1; fi
