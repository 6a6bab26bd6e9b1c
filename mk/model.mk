# Real-number model cf_filter_rnm: its tests and the long sweep

MODEL_SWEEP := build/model/sweep
MODEL_TEMPLATE := build/signoff/cruisefilter.sim.model/spec/model/tt

.PHONY: model-test model-sweep

model-test:
	python3 tests/model_test.py

# Model cutoff at every code over process, supply and temperature, for
# doc/records.rst. The sweep takes its kit header and cells from a tt run of
# the model bench.
model-sweep: all
	signoff sim $(CONFIG) model --corner tt
	python3 scripts/model_sweep.py $(MODEL_TEMPLATE) $(MODEL_SWEEP)
