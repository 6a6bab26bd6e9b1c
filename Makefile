# cruisefilter build, simulation and sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CONFIG := signoff/cruisefilter.toml
LEAVES := cf_opamp cf_rcnet cf_c1bank cf_c2bank
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists sim test check signoff sleep-branches noise-split plots opamp-schematic clean

all: netlists syn

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh
	scripts/netlist.sh $< build/netlist

include mk/seq.mk

# whole macro at the typical corner
sim: all
	for bench in function wake active; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: all test-seq
	python3 tests/measure_tests.py
	python3 tests/noise_split_test.py
	python3 scripts/opamp_schematic.py build/cf_opamp.sch
	diff -q build/cf_opamp.sch xschem/cf_opamp.sch

# the op-amp schematic is typed out from the device table in the script
opamp-schematic:
	python3 scripts/opamp_schematic.py xschem/cf_opamp.sch

signoff: all
	signoff run $(CONFIG)

check: test signoff

# output noise device by device, typical corner
noise-split: all
	signoff sim $(CONFIG) noise --corner tt
	python3 scripts/noise_split.py build/signoff/cruisefilter.sim.noise/spec/noise/tt/run.log

# datasheet plots (doc/response.png, doc/wake.png)
plots: all
	signoff sim $(CONFIG) response --corner tt
	signoff sim $(CONFIG) wake --corner tt
	python3 scripts/plots.py doc

# op-amp asleep at the fast corner, branch by branch (recorded in doc/)
sleep-branches: all
	signoff sim $(CONFIG) opamp_sleep --corner fast

clean:
	rm -rf build
