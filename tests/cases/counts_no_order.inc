* counts without the third-order count
.param ready_cycle_default=54 ready_cycle_bw=66 ready_cycle_bw_order=83
.param enable_cycle=2 release_cycle=14
