cruisefilter sleep current after a wake-up, clock running
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k ten=300n
.include benches/inc/macro.inc
.options abstol=1e-10 chgtol=1e-15 vntol=1e-5

.control
set num_threads=1

* awake from 0.3 to 2.3 us, then asleep to the end
let sleep_vdd = @vsup[dc]
alter @ven[pulse] = [ 0 $&sleep_vdd 300n 1n 1n 2u 20u ]
tran 1n 9.3u uic

meas tran sleep_early avg i(vsup) from=3.3u to=4.3u
meas tran sleep_early_ref avg i(viref) from=3.3u to=4.3u
meas tran sleep_late avg i(vsup) from=8.3u to=9.3u
meas tran sleep_late_ref avg i(viref) from=8.3u to=9.3u
let early_ua = (-sleep_early + sleep_early_ref)*1e6
let settled_ua = (-sleep_late + sleep_late_ref)*1e6
echo "early_ua = $&early_ua"
echo "settled_ua = $&settled_ua"
.endc
.end
