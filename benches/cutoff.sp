cruisefilter cutoff after trim
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k
.include benches/inc/filter.inc

.include benches/inc/leaves.inc

.control
set num_threads=1
set trim_outp = outp
set trim_outn = outn
.endc
.include benches/inc/trim_search.inc
.control
ac dec 50 10k 10meg
let cut_db = db(v(outp) - v(outn))
meas ac cut_g0 find cut_db at=10k
let cut_level = cut_g0 - 3
meas ac cut_f3 when cut_db=$&cut_level fall=1
let f3db_mhz = cut_f3/1e6
echo "f3db_mhz = $&f3db_mhz"
echo "gain_db = $&cut_g0"
.endc
.end
