# Known-answer tests of the cf_seq logic bench and reset test

.PHONY: logic-test

logic-test: build/syn/cf_seq.v build/flow/cf_seq_routed.v
	python3 tests/logic_bench_test.py
