* Two views of the macro compared at their logic edges and at the output
* Needs the vectors views_{enable,cmrst,ready,vd}_{a,b} of views a (the
* reference) and b, views_vd_final, and the supply node vdd. Every edge is
* the first crossing of vdd/2 (cmrst's first fall, after it rose with the
* supply).
.control
let views_cycle = 25n
let views_half = v(vdd)[0]/2
let views_tenable_a = -1
let views_tenable_b = -1
let views_tcmrst_a = -1
let views_tcmrst_b = -1
let views_tready_a = -1
let views_tready_b = -1
meas tran views_tenable_a when views_enable_a=$&views_half rise=1
meas tran views_tenable_b when views_enable_b=$&views_half rise=1
meas tran views_tcmrst_a when views_cmrst_a=$&views_half fall=1
meas tran views_tcmrst_b when views_cmrst_b=$&views_half fall=1
meas tran views_tready_a when views_ready_a=$&views_half rise=1
meas tran views_tready_b when views_ready_b=$&views_half rise=1
if views_tenable_a < 0 | views_tenable_b < 0 | views_tcmrst_a < 0 | views_tcmrst_b < 0 | views_tready_a < 0 | views_tready_b < 0
  echo "views: an edge of enable, cmrst or ready is missing"
  quit 1
end

* edges, b less a
let views_enable_ns = (views_tenable_b - views_tenable_a)*1e9
let views_cmrst_ns = (views_tcmrst_b - views_tcmrst_a)*1e9
let views_ready_ns = (views_tready_b - views_tready_a)*1e9
let views_edge_ns = abs(views_enable_ns)
if abs(views_cmrst_ns) > views_edge_ns
  let views_edge_ns = abs(views_cmrst_ns)
end
if abs(views_ready_ns) > views_edge_ns
  let views_edge_ns = abs(views_ready_ns)
end

* Output 4, 8 and 16 cycles after cmrst falls
* Both views are read at the same times, counted from view a's edge, so a
* late release in view b shows here as well as in its edge.
if abs(views_vd_final) < 1e-3
  echo "views: the final differential output is under 1 mV"
  quit 1
end
let views_last = time[length(time) - 1]
let views_at4 = views_tcmrst_a + 4*views_cycle
let views_at8 = views_tcmrst_a + 8*views_cycle
let views_at16 = views_tcmrst_a + 16*views_cycle
if views_at16 > views_last
  echo "views: the run ends before 16 cycles after cmrst"
  quit 1
end
meas tran views_vd_a4 find views_vd_a at=$&views_at4
meas tran views_vd_b4 find views_vd_b at=$&views_at4
meas tran views_vd_a8 find views_vd_a at=$&views_at8
meas tran views_vd_b8 find views_vd_b at=$&views_at8
meas tran views_vd_a16 find views_vd_a at=$&views_at16
meas tran views_vd_b16 find views_vd_b at=$&views_at16
let views_out4_pct = 100*abs(views_vd_b4 - views_vd_a4)/abs(views_vd_final)
let views_out8_pct = 100*abs(views_vd_b8 - views_vd_a8)/abs(views_vd_final)
let views_out16_pct = 100*abs(views_vd_b16 - views_vd_a16)/abs(views_vd_final)
.endc
