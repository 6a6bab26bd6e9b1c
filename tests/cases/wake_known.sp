wake measurement on known waveforms
* en rises at 100 ns and ready at 1.45 us, so ready_us is 1.35. At ready the
* differential output is 0.3 V less 2% and the common mode 0.45 V plus 0.5%,
* so the error is 2% (the differential one). Both settle before 3 us.
.param ddm=0.02 dcm=0.005
vsup vdd 0 1.2
ven en 0 pulse(0 1.2 99.5n 1n 1n 10u 20u)
vready ready 0 pulse(0 1.2 1449.5n 1n 1n 10u 20u)
bp outp 0 v={0.45*(1 + dcm*exp(-(time - 1.45u)/0.1u)) + 0.15*(1 - ddm*exp(-(time - 1.45u)/0.1u))}
bn outn 0 v={0.45*(1 + dcm*exp(-(time - 1.45u)/0.1u)) - 0.15*(1 - ddm*exp(-(time - 1.45u)/0.1u))}
.control
set num_threads=1
let wake_vd_final = 0.3
let wake_vc_final = 0.45
tran 1n 3u
.endc
.include benches/inc/wake.inc
.control
echo "dm_case_ready_us = $&wake_ready_us"
echo "dm_case_error_pct = $&wake_error_pct"
alterparam ddm=0.005
alterparam dcm=0.03
reset
tran 1n 3u
.endc
.include benches/inc/wake.inc
.control
echo "cm_case_error_pct = $&wake_error_pct"
.endc
.end
