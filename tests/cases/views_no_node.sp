views measurement where a node of view b is missing
.param den=1.5n dcm=-0.8n drd=0.5n final=0.3 slope=3e4
vsup vdd 0 1.2
vena ena 0 pwl(0 0 199.5n 0 200.5n 1.2)
venb enb 0 pwl(0 0 {199.5n + den} 0 {200.5n + den} 1.2)
vcma cma 0 pwl(0 0 5n 1.2 499.5n 1.2 500.5n 0)
vcmb cmb 0 pwl(0 0 5n 1.2 {499.5n + dcm} 1.2 {500.5n + dcm} 0)
vrda rda 0 pwl(0 0 1499.5n 0 1500.5n 1.2)
vrdb rdb 0 pwl(0 0 {1499.5n + drd} 0 {1500.5n + drd} 1.2)
bvda vda 0 v={final}
bvdb vdb 0 v={final + slope*max(time - 500n, 0)}
.control
set num_threads=1
tran 0.1n 1.6u
let views_enable_a = v(ena)
let views_enable_b = v(enb)
let views_cmrst_a = v(cma)
let views_cmrst_b = v(cmrstb)
let views_ready_a = v(rda)
let views_ready_b = v(rdb)
let views_vd_a = v(vda)
let views_vd_b = v(vdb)
let views_vd_final = 0.3
.endc
.include benches/inc/views.inc
.control
echo "edge_ns = $&views_edge_ns"
echo "enable_ns = $&views_enable_ns"
echo "cmrst_ns = $&views_cmrst_ns"
echo "ready_ns = $&views_ready_ns"
echo "out4_pct = $&views_out4_pct"
echo "out8_pct = $&views_out8_pct"
echo "out16_pct = $&views_out16_pct"
.endc
.end
