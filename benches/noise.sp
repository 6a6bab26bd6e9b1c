cruisefilter integrated output noise from 1 kHz to the cutoff, after trim
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k
.include benches/inc/filter.inc

.control
set num_threads=1
set trim_outp = outp
set trim_outn = outn
.endc
.include benches/inc/trim_search.inc
.control
noise v(outp,outn) vsrcp dec 40 1k $&mode_fc 1
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
print all
.endc
.end
