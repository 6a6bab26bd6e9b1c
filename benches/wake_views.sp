cruisefilter wake-up with cf_seq as transistor cells and as co-simulated RTL
* Code 6 has unequal bits, so a reversed code vector would show as code 3.
* en crosses vdd/2 at 128.5 ns, half a cycle from the falling clk edges at
* 116 and 141 ns that the flops count, so a small difference in the views'
* delays cannot move the count by a cycle.
.param code=6 bw=0 order=1 vin_dc=0.3 vin_peak=0 fin=200k ten=128n
.include benches/inc/macro.inc
.include benches/inc/cruisefilter_cosim.inc
.include benches/inc/counts.inc
.options abstol=1e-10 chgtol=1e-15 vntol=1e-5 method=gear
.include benches/inc/twin.inc

* co-simulated view on the same drives, with its own source resistors,
* reference output and loads
xview vdd 0 vinp vinn voutp voutn viref en clk t0 t1 t2 bw order vready cruisefilter_cosim
rviewp srcp vinp 1k
rviewn srcn vinn 1k
xviewref viref refgate vddref vddref sg13_lv_pmos w=8u l=2u ng=2
xviewloadp voutp 0 cap_cmim w=36.5u l=36.5u m=1
xviewloadn voutn 0 cap_cmim w=36.5u l=36.5u m=1
cviewready vready 0 10f

.csparam views_stop={ten + (ready_cycle + 2)*25n}

.control
set num_threads=1
tran 1n $&views_stop uic

let views_enable_a = v(xdut.enable)
let views_cmrst_a = v(xdut.cmrst)
let views_ready_a = v(ready)
let views_vd_a = v(outp) - v(outn)
let views_enable_b = v(xview.enable)
let views_cmrst_b = v(xview.cmrst)
let views_ready_b = v(vready)
let views_vd_b = v(voutp) - v(voutn)

* final value from the twin, awake since the supply came up
let views_twin_vd = v(toutp) - v(toutn)
let views_vd_final = views_twin_vd[length(views_twin_vd) - 1]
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
