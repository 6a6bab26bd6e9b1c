wake measurement where ready never rises
vsup vdd 0 1.2
ven en 0 pulse(0 1.2 99.5n 1n 1n 10u 20u)
vready ready 0 0
bp outp 0 v={0.6}
bn outn 0 v={0.3}
.control
set num_threads=1
let wake_vd_final = 0.3
let wake_vc_final = 0.45
tran 1n 3u
.endc
.include benches/inc/wake.inc
.control
echo "ready_us = $&wake_ready_us"
echo "error_pct = $&wake_error_pct"
.endc
.end
