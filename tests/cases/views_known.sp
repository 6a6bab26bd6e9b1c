views measurement on known waveforms
* First case: enable of view b is 1.5 ns late, cmrst 0.8 ns early and ready
* 0.5 ns late, so the largest edge difference is 1.5 ns. The outputs part at
* 1% of the 0.3 V final per 4 cycles from a's cmrst edge at 500 ns, so 1%, 2%
* and 4%. Second case: b is 0.4 ns early, 0.7 ns late and 2.5 ns early, so
* 2.5 ns, and the outputs part the other way by half as much on a final of
* -0.3 V, so 0.5%, 1% and 2%.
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
let views_cmrst_b = v(cmb)
let views_ready_a = v(rda)
let views_ready_b = v(rdb)
let views_vd_a = v(vda)
let views_vd_b = v(vdb)
let views_vd_final = 0.3
.endc
.include benches/inc/views.inc
.control
echo "late_edge_ns = $&views_edge_ns"
echo "late_enable_ns = $&views_enable_ns"
echo "late_cmrst_ns = $&views_cmrst_ns"
echo "late_ready_ns = $&views_ready_ns"
echo "late_out4_pct = $&views_out4_pct"
echo "late_out8_pct = $&views_out8_pct"
echo "late_out16_pct = $&views_out16_pct"
alterparam den=-0.4n
alterparam dcm=0.7n
alterparam drd=-2.5n
alterparam final=-0.3
alterparam slope=-1.5e4
reset
tran 0.1n 1.6u
let views_enable_a = v(ena)
let views_enable_b = v(enb)
let views_cmrst_a = v(cma)
let views_cmrst_b = v(cmb)
let views_ready_a = v(rda)
let views_ready_b = v(rdb)
let views_vd_a = v(vda)
let views_vd_b = v(vdb)
let views_vd_final = -0.3
.endc
.include benches/inc/views.inc
.control
echo "early_edge_ns = $&views_edge_ns"
echo "early_out4_pct = $&views_out4_pct"
echo "early_out8_pct = $&views_out8_pct"
echo "early_out16_pct = $&views_out16_pct"
.endc
.end
