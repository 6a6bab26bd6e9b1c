cruisefilter response shape after trim, for the f0 and Q fit
.param code=3 vin_dc=0 vin_peak=0 fin=200k
.include benches/inc/filter.inc

.control
set num_threads=1
set trim_outp = outp
set trim_outn = outn
.endc
.include benches/inc/trim_search.inc
.control
set wr_singlescale
ac dec 100 10k 10meg
let response = v(outp) - v(outn)
wrdata shape_response response
.endc
.end
