* cf_seq's ready counts in clk cycles from en, as in rtl/cf_seq.sv
* (tests/counts_test.py holds the two equal). Needs .param bw order.
.param ready_cycle_default=54 ready_cycle_order=56 ready_cycle_bw=64 ready_cycle_bw_order=90
.param enable_cycle=2 release_cycle=14
.param ready_cycle={bw > 0.5 ? (order > 0.5 ? ready_cycle_bw_order : ready_cycle_bw) : (order > 0.5 ? ready_cycle_order : ready_cycle_default)}
