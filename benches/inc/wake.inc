* Enable to ready, and the output error when ready rises
* The error is the larger of the differential and common-mode errors, each
* as a share of its own final value, which the deck sets in wake_vd_final and
* wake_vc_final before it includes this file.
.control
let wake_half = v(vdd)[0]/2
meas tran wake_ten when v(en)=$&wake_half rise=1
meas tran wake_tready when v(ready)=$&wake_half rise=1
let wake_vd = v(outp) - v(outn)
let wake_vc = (v(outp) + v(outn))/2
meas tran wake_vd_ready find wake_vd at=$&wake_tready
meas tran wake_vc_ready find wake_vc at=$&wake_tready
let wake_dm_pct = 100*abs(wake_vd_ready - wake_vd_final)/abs(wake_vd_final)
let wake_cm_pct = 100*abs(wake_vc_ready - wake_vc_final)/abs(wake_vc_final)
let wake_ready_us = (wake_tready - wake_ten)*1e6
if wake_dm_pct > wake_cm_pct
  let wake_error_pct = wake_dm_pct
else
  let wake_error_pct = wake_cm_pct
end
.endc
