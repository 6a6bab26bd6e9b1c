cruisefilter power-down current with the clock running
.param code=0 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k ten=1
.include benches/inc/macro.inc

.control
set num_threads=1
tran 0.5n 400n
meas tran idle_vdd avg i(vsup) from=100n to=400n
meas tran idle_ref avg i(viref) from=100n to=400n
meas tran idle_in avg i(vcm) from=100n to=400n
let ivdd_ua = (-idle_vdd + idle_ref)*1e6
echo "ivdd_ua = $&ivdd_ua"
let iref_ua = idle_ref*1e6
echo "iref_ua = $&iref_ua"

* current that the input source delivers into the sleeping filter
let iin_ua = -idle_in*1e6
echo "iin_ua = $&iin_ua"
.endc
.end
