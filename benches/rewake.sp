cruisefilter second wake-up after an active period and a 200 ns sleep
.param code=3 bw=0 order=0 vin_dc=0.3 vin_peak=0 fin=200k ten=300n
.include benches/inc/macro.inc
.options abstol=1e-10 chgtol=1e-15 vntol=1e-5
.include benches/inc/twin.inc

.control
set num_threads=1
set trim_outp = toutp
set trim_outn = toutn
.endc
.include benches/inc/trim_search.inc
.control

* en high from 0.3 to 3.0 us, low for 200 ns, high again from 3.2 us
let rewake_vdd = @vsup[dc]
alter @ven[pulse] = [ 0 $&rewake_vdd 300n 1n 1n 2.7u 2.9u ]
tran 1n 5.6u uic

let rewake_half = v(vdd)[0]/2
meas tran rewake_ten when v(en)=$&rewake_half rise=2
meas tran rewake_tready when v(ready)=$&rewake_half rise=2
let rewake_vd = v(outp) - v(outn)
let rewake_last = length(rewake_vd) - 1
let rewake_final = rewake_vd[$&rewake_last]
meas tran rewake_vd_ready find rewake_vd at=$&rewake_tready
let ready_us = (rewake_tready - rewake_ten)*1e6
let error_pct = 100*abs(rewake_vd_ready - rewake_final)/abs(rewake_final)
echo "ready_us = $&ready_us"
echo "error_pct = $&error_pct"
.endc
.end
