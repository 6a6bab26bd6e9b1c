cruisefilter passband gain after wake-up
* The tone at a fifth of the cutoff runs from the start, and the gain is read
* over one whole period once ready has risen. At fc/5 the Butterworth droop
* is at most 0.007 dB, and the period is half that of fc/10, which halves the
* macro's simulated time after ready.
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0.2 fin={4e5/(1+bw)} ten=100n
.include benches/inc/macro_cosim.inc
.options abstol=1e-10 chgtol=1e-15 vntol=1e-5 method=gear
.include benches/inc/twin.inc
.include benches/inc/counts.inc
.csparam function_start={ten + (ready_cycle + 2)*25n} function_stop={ten + (ready_cycle + 2)*25n + 1/fin}
.csparam function_fin={fin} function_middle={ten + (ready_cycle + 2)*25n + 0.5/fin}

.control
set num_threads=1
set trim_outp = toutp
set trim_outn = toutn
.endc
.include benches/inc/trim_search.inc
.control
set hd3_freq = $&function_fin
tran 2n $&function_stop $&function_start 2n uic

* A co-simulation that fails leaves the logic's outputs at 0, so a run
* without ready in the window stops here.
let ready_in_window = 0
meas tran ready_in_window find v(ready) at=$&function_middle
if ready_in_window < v(vdd)[0]/2
  echo "function: ready is low in the gain window"
  quit 1
end
.endc
.include benches/inc/hd3.inc
.control
let gain_db = db(hd3_a1/0.2)
echo "gain_db = $&gain_db"
.endc
.end
