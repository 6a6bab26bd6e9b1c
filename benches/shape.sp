cruisefilter response shape after trim, for the fits of both orders
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k
.include benches/inc/filter.inc

.control
set num_threads=1
set trim_outp = outp
set trim_outn = outn
.endc
.include benches/inc/trim_search.inc
.control
set wr_singlescale
ac dec 100 10k 100meg
let response = v(outp) - v(outn)
wrdata shape_response response
.endc
.end
