cruisefilter passband gain after wake-up
* The tone at a fifth of the cutoff runs from the start, and the gain is read
* over one whole period once ready has risen. At fc/5 the Butterworth droop
* is at most 0.007 dB, and the period is half that of fc/10, which halves the
* macro's simulated time after ready.
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0.2 fin={4e5/(1+bw)} ten=100n
.include benches/inc/macro.inc
.options abstol=1e-10 chgtol=1e-15 vntol=1e-5 method=gear
.include benches/inc/twin.inc
.include benches/inc/counts.inc
.csparam function_start={ten + (ready_cycle + 2)*25n} function_stop={ten + (ready_cycle + 2)*25n + 1/fin}
.csparam function_fin={fin}

.control
set num_threads=1
set trim_outp = toutp
set trim_outn = toutn
.endc
.include benches/inc/trim_search.inc
.control
set hd3_freq = $&function_fin
tran 2n $&function_stop $&function_start 2n uic
meas tran ready_at_end find v(ready) at=$&function_stop
.endc
.include benches/inc/hd3.inc
.control
let gain_db = db(hd3_a1/0.2)
echo "gain_db = $&gain_db"
.endc
.end
