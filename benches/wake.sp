cruisefilter wake-up from enable to ready
.param code=3 bw=0 order=0 vin_dc=0.3 vin_peak=0 fin=200k ten=100n
.include benches/inc/macro_cosim.inc
.include benches/inc/counts.inc
* Gear integration, because with the extracted op-amp the trapezoidal run
* stopped at slow with 'timestep too small' at the reference input.
.options abstol=1e-10 chgtol=1e-15 vntol=1e-5 method=gear
.include benches/inc/twin.inc
* The run ends six cycles after the count, since its cost follows simulated time.
.csparam wake_stop={ten + (ready_cycle + 6)*25n} wake_back={ten + (ready_cycle)*25n}

.control
set num_threads=1
set trim_outp = toutp
set trim_outn = toutn
.endc
.include benches/inc/trim_search.inc
.control
tran 1n $&wake_stop uic

* Final values from the twin, awake since the supply came up, so it has
* settled for the whole run where the part under test has settled only since
* cmrst fell. An operating point of the sleeping macro fails at slow.
let wake_twin_vd = v(toutp) - v(toutn)
let wake_twin_last = length(wake_twin_vd) - 1
let wake_vd_final = wake_twin_vd[$&wake_twin_last]
let wake_vc_final = (v(toutp)[$&wake_twin_last] + v(toutn)[$&wake_twin_last])/2
meas tran wake_twin_earlier find wake_twin_vd at=$&wake_back
let final_drift_pct = 100*abs(wake_vd_final - wake_twin_earlier)/abs(wake_vd_final)
echo "final_drift_pct = $&final_drift_pct"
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
