# cruisefilter build, simulation and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PYTHON_EXE ?= /opt/eda/bin/python3

CONFIG := signoff/cruisefilter.toml
LEAVES := cf_opamp cf_rcnet cf_c1bank cf_c2bank cf_order
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists sim test check signoff sleep-branches noise-split plots crossings mode-change clean

all: netlists syn flow layout extract cosim

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh
	scripts/netlist.sh $< build/netlist

include mk/seq.mk
include mk/flow.mk
include mk/logic.mk
include mk/model.mk
include mk/modes.mk
include mk/cosim.mk

# whole macro at the typical corner, benches side by side, logs in build/sim
# (the script runs make all itself, with its output in build/sim/build.log)
sim:
	CONFIG=$(CONFIG) scripts/sim.sh

test: all test-seq flow-test logic-test model-test
	python3 tests/measure_tests.py
	python3 tests/noise_split_test.py
	$(PYTHON_EXE) tests/kit_rules_test.py
	python3 tests/biquad_fit_test.py
	python3 tests/butter3_fit_test.py
	python3 tests/counts_test.py
	python3 tests/merge_fingers_test.py
	python3 tests/coupling_test.py
	python3 tests/ground_couplings_test.py
	$(MAKE) --no-print-directory coupling

# The views run holds cf_seq as transistor cells for 23 minutes on one core,
# so it starts first on a core of its own. The leaves' short configurations
# run one after another beside it, and the macro's configuration takes the
# other cores.
CORES := $(shell nproc)
MAIN_CORES := $(shell echo $$(( $(CORES) > 2 ? $(CORES) - 1 : 1 )))
LEAF_CONFIGS := $(LEAVES:%=signoff/%.toml)
signoff: all
	mkdir -p build
	signoff run signoff/cf_views.toml -j 1 > build/cf_views.signoff.log 2>&1 & views=$$!; \
	( status=0; for config in $(LEAF_CONFIGS); do \
	    signoff run $$config -j 1 > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	  done; exit $$status ) & leaves=$$!; \
	status=0; \
	signoff run $(CONFIG) -j $(MAIN_CORES) || status=1; \
	wait $$leaves || status=1; \
	for config in $(LEAF_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	wait $$views || status=1; \
	cat build/cf_views.signoff.log; \
	exit $$status

# The build runs first and alone, since the stock flow must not share a make
# job server. signoff then starts its long macro runs while the tests run
# beside it.
check: all
	$(MAKE) --no-print-directory signoff & signoff=$$!; \
	$(MAKE) --no-print-directory test rules; tests=$$?; \
	wait $$signoff; signed=$$?; \
	echo "make check: tests exit $$tests, signoff exit $$signed"; \
	[ $$tests -eq 0 ] && [ $$signed -eq 0 ]

# output noise device by device at the typical corner in each response, extracted op-amp
noise-split: all
	signoff sim $(CONFIG) noise --corner tt --samples 0
	for run in tt tt_bw_0_order_1 tt_bw_1_order_0 tt_bw_1_order_1; do \
	  echo "$$run"; python3 scripts/noise_split.py build/signoff/cruisefilter.sim.noise/spec/noise/$$run/run.log || exit 1; \
	done

# datasheet plots (doc/response.png, doc/modes.png, doc/wake.png, doc/noise.png)
plots: all
	signoff sim $(CONFIG) response --corner tt
	signoff sim $(CONFIG) shape --corner tt --samples 0
	signoff sim $(CONFIG) shape3 --corner tt
	signoff sim $(CONFIG) wake --corner tt
	signoff sim $(CONFIG) noise_density --corner tt
	python3 scripts/plots.py doc

# op-amp asleep at the fast corner, branch by branch (recorded in doc/), on
# the schematic because the probes name its devices
sleep-branches: all
	signoff sim $(CONFIG) opamp_sleep --corner fast --schematic

# shortest bench of each block at the crossings of the corners (doc/records.rst)
CROSS_COLD := ss:bcs:1.14:-20
CROSS_HOT := ff:bcs:1.14:85
CROSS_FAST_WCS := ff:wcs:1.26:85
CROSS_SLOW_HOT := ss:wcs:1.14:85
crossings: all
	scripts/crossing.sh wake $(CROSS_COLD) $(CROSS_HOT)
	scripts/crossing.sh noise $(CROSS_COLD) $(CROSS_HOT) $(CROSS_FAST_WCS)
	scripts/crossing.sh opamp_ac $(CROSS_COLD) $(CROSS_HOT) $(CROSS_FAST_WCS) $(CROSS_SLOW_HOT)
	for run in tt tt_bw_0_order_1 tt_bw_1_order_0 tt_bw_1_order_1; do \
	  RUN=$$run scripts/crossing.sh stability $(CROSS_COLD) $(CROSS_HOT) $(CROSS_FAST_WCS) $(CROSS_SLOW_HOT) || exit 1; \
	done
	for run in tt_temp_27 tt_bw_0_order_1_temp_27 tt_bw_1_order_0_temp_27 tt_bw_1_order_1_temp_27; do \
	  RUN=$$run scripts/crossing.sh cutoff $(CROSS_COLD) $(CROSS_HOT) $(CROSS_FAST_WCS) $(CROSS_SLOW_HOT) || exit 1; \
	done
	signoff sim $(CONFIG) stability --corner fast --samples 8
	signoff sim $(CONFIG) stability --corner fast --samples 8 --at bw=1 --out build/signoff/cruisefilter.sim.stability_bw

# second wake after a short sleep at slow, sleep current after a wake at fast
mode-change: all
	scripts/crossing.sh benches/rewake.sp ss:wcs:1.14:-20
	scripts/crossing.sh benches/sleep_after_wake.sp ff:bcs:1.26:85

# kit rules LU.b and wide-metal spacing on every drawn leaf
.PHONY: rules
rules: $(LEAVES:%=build/layout/%.gds)
	for leaf in $(LEAVES); do \
	  $(PYTHON_EXE) scripts/kit_rules.py build/layout/$$leaf.gds $$leaf || exit 1; \
	done

# Each leaf is one Magic script that writes build/layout/LEAF.gds. The
# op-amp's core script sources its bias cell.
.PHONY: layout layout-plot extract coupling
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PASSIVE := cf_rcnet cf_c1bank cf_c2bank cf_order
layout: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -f $@
	PYTHON_EXE=$(PYTHON_EXE) magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

build/layout/cf_opamp.gds: layout/cf_opamp_bias.tcl

# extracted leaves; the op-amp's fingers are merged for the macro benches
extract: build/extracted/cf_opamp_merged.spice $(PASSIVE:%=build/extracted/%.spice) build/extracted/cf_rcnet_grounded.spice

build/extracted/cf_opamp_merged.spice: build/layout/cf_opamp.gds build/netlist/cf_opamp.spice scripts/merge_fingers.py
	signoff extract signoff/cf_opamp.toml cf_opamp
	python3 scripts/merge_fingers.py build/extracted/cf_opamp.spice $@

$(PASSIVE:%=build/extracted/%.spice): build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice
	signoff extract signoff/$*.toml $* $(EXTRACT_FLAGS)

build/extracted/cf_rcnet.spice: EXTRACT_FLAGS := -D grounded=

# The network's couplings between inner nets, which make Sparse's matrix
# factors about 30 times slower, are moved to ground at both ends, and its
# resistor bodies' nets, which the extraction ties to ground through 1e15
# ohm, are dropped.
build/extracted/cf_rcnet_grounded.spice: build/extracted/cf_rcnet.spice scripts/ground_couplings.py
	python3 scripts/ground_couplings.py $< $@

# twin nets of the network, each coupling within 0.5 fF or 10% of its twin's
coupling: build/extracted/cf_rcnet.spice
	python3 scripts/coupling.py $< inp:inn ap:an mp:mn sump:sumn outp:outn

layout-plot: doc/cf_opamp_layout.png doc/cf_rcnet_layout.png

doc/%_layout.png: build/layout/%.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) -c 'import sys, klayout.lay as lay; \
	  view = lay.LayoutView(); view.load_layout(sys.argv[1], True); view.load_layer_props(sys.argv[2]); \
	  view.max_hier(); view.set_config("background-color", "#ffffff"); view.set_config("grid-visible", "false"); \
	  view.zoom_fit(); view.save_image(sys.argv[3], 700, 600)' \
	  $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp $@

clean:
	rm -rf build
