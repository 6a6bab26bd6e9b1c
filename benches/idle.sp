cruisefilter power-down current with the clock running
.param code=0 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k ten=1
.include benches/inc/macro.inc
.csparam clock_start=10u

* The run starts from zero with the supply stepping up, because the operating
* point of the sleeping macro fails at slow. The clock is held low until the
* leakage has settled (0.4% drift over the last 10 us of a 20 us hold at fast),
* then runs for ten whole cycles.
.control
set num_threads=1
let clock_high = @vsup[dc]
alter @vclk[pulse] = [ 0 $&clock_high $&clock_start 1n 1n 11.5n 25n ]
let idle_from = clock_start + 50n
let idle_to = clock_start + 300n
tran 1n $&idle_to 0 10n uic

* settling of the held leakage
let held_from = clock_start - 4u
let held_mid = clock_start - 2u
meas tran idle_held_early avg i(vsup) from=$&held_from to=$&held_mid
meas tran idle_held_late avg i(vsup) from=$&held_mid to=$&clock_start
let held_drift_pct = 100*abs(idle_held_late - idle_held_early)/abs(idle_held_late)
echo "held_drift_pct = $&held_drift_pct"

* clock running
meas tran idle_vdd avg i(vsup) from=$&idle_from to=$&idle_to
meas tran idle_ref avg i(viref) from=$&idle_from to=$&idle_to
meas tran idle_in avg i(vcm) from=$&idle_from to=$&idle_to
let ivdd_ua = (-idle_vdd + idle_ref)*1e6
echo "ivdd_ua = $&ivdd_ua"
let iheld_ua = -idle_held_late*1e6
echo "iheld_ua = $&iheld_ua"
let iref_ua = idle_ref*1e6
echo "iref_ua = $&iref_ua"

* current that the input source delivers into the sleeping filter
let iin_ua = -idle_in*1e6
echo "iin_ua = $&iin_ua"
.endc
.end
