views measurement where view b's logic outputs stay at 0
vsup vdd 0 1.2
vena ena 0 pwl(0 0 199.5n 0 200.5n 1.2)
vcma cma 0 pwl(0 0 5n 1.2 499.5n 1.2 500.5n 0)
vrda rda 0 pwl(0 0 1499.5n 0 1500.5n 1.2)
vstuck stuck 0 0
bvda vda 0 v={0.3}
bvdb vdb 0 v={0}
.control
set num_threads=1
tran 0.1n 1.6u
let views_enable_a = v(ena)
let views_enable_b = v(stuck)
let views_cmrst_a = v(cma)
let views_cmrst_b = v(stuck)
let views_ready_a = v(rda)
let views_ready_b = v(stuck)
let views_vd_a = v(vda)
let views_vd_b = v(vdb)
let views_vd_final = 0.3
.endc
.include benches/inc/views.inc
.control
echo "edge_ns = $&views_edge_ns"
echo "out4_pct = $&views_out4_pct"
.endc
.end
