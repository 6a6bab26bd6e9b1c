cruisefilter active supply current, reference included
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k ten=300n
.include benches/inc/macro.inc
.options abstol=1e-10 chgtol=1e-15 vntol=1e-5

.control
set num_threads=1
tran 1n 2u uic
meas tran active_vdd avg i(vsup) from=1.7u to=2u
meas tran active_ref avg i(viref) from=1.7u to=2u
let ivdd_ma = (-active_vdd + active_ref)*1e3
echo "ivdd_ma = $&ivdd_ma"
.endc
.end
