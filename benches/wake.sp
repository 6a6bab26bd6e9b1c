cruisefilter wake-up from enable to ready
.param code=3 vin_dc=0.3 vin_peak=0 fin=200k ten=300n
.include benches/inc/macro.inc
* Gear integration, because with the extracted op-amp the trapezoidal run
* stopped at slow with 'timestep too small' at the reference input.
.options abstol=1e-10 chgtol=1e-15 vntol=1e-5 method=gear
.include benches/inc/twin.inc

.control
set num_threads=1
set trim_outp = toutp
set trim_outn = toutn
.endc
.include benches/inc/trim_search.inc
.control
tran 1n 3.7u uic
.endc
.include benches/inc/wake.inc
.control
echo "ready_us = $&wake_ready_us"
echo "error_pct = $&wake_error_pct"
echo "error_dm_pct = $&wake_dm_pct"
echo "error_cm_pct = $&wake_cm_pct"
set wr_singlescale
wrdata wake.txt v(en) v(ready) v(outp) v(outn)
.endc
.end
