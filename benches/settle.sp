cruisefilter settling of cf_filter with en and cmrst driven at the sequencer's counted times
.param code=3 bw=0 order=0 vin_dc=0.3 vin_peak=0 fin=200k ten=300n
.include spice/cf_filter.spice
.include benches/inc/drive.inc
.include benches/inc/counts.inc
* rshunt as in the macro benches, for the sleeping filter's operating point
.options rshunt=1e12 abstol=1e-10 chgtol=1e-15 vntol=1e-5 method=gear
.include benches/inc/twin.inc

* en and cmrst as cf_seq drives them. The macro benches' clk falls 15.5 ns
* into each 25 ns cycle, and the sequencer counts those edges from en.
.param tclk=25n tedge=15.5n
.param tenable={ten + tedge + (enable_cycle - 1)*tclk}
.param trelease={ten + tedge + (release_cycle - 1)*tclk}
.param tready={ten + tedge + (ready_cycle - 1)*tclk}
.csparam settle_ten={ten} settle_ready={tready} settle_stop={tready + 6*tclk} settle_back={tready}
xdut vdd 0 inp inn outp outn iref en cmrst t0 t1 t2 bw order cf_filter
ven endrv 0 pulse(0 {vdd} {tenable} 1n 1n 1 2)
ren endrv en 200
vrst rstdrv 0 pulse({vdd} 0 {trelease} 1n 1n 1 2)
rrst rstdrv cmrst 200

.control
set num_threads=1
set trim_outp = toutp
set trim_outn = toutn
.endc
.include benches/inc/trim_search.inc
.control
tran 1n $&settle_stop uic

* Final values from the twin, awake since the supply came up, so it has
* settled for the whole run where the part under test has settled only since
* cmrst fell. An operating point of the sleeping macro fails at slow.
let settle_twin_vd = v(toutp) - v(toutn)
let settle_twin_last = length(settle_twin_vd) - 1
let settle_vd_final = settle_twin_vd[$&settle_twin_last]
let settle_vc_final = (v(toutp)[$&settle_twin_last] + v(toutn)[$&settle_twin_last])/2
meas tran settle_twin_earlier find settle_twin_vd at=$&settle_back
let final_drift_pct = 100*abs(settle_vd_final - settle_twin_earlier)/abs(settle_vd_final)
echo "final_drift_pct = $&final_drift_pct"
let settle_vd = v(outp) - v(outn)
let settle_vc = (v(outp) + v(outn))/2
meas tran settle_vd_ready find settle_vd at=$&settle_ready
meas tran settle_vc_ready find settle_vc at=$&settle_ready
let error_dm_pct = 100*abs(settle_vd_ready - settle_vd_final)/abs(settle_vd_final)
let error_cm_pct = 100*abs(settle_vc_ready - settle_vc_final)/abs(settle_vc_final)
if error_dm_pct > error_cm_pct
  let error_pct = error_dm_pct
else
  let error_pct = error_cm_pct
end
let ready_us = (settle_ready - settle_ten)*1e6
echo "error_pct = $&error_pct"
echo "error_dm_pct = $&error_dm_pct"
echo "error_cm_pct = $&error_cm_pct"
echo "ready_us = $&ready_us"
.endc
.end
