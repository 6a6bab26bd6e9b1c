cruisefilter output noise density and its main contributors after trim
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k
.include benches/inc/filter.inc

.control
set num_threads=1
set trim_outp = outp
set trim_outn = outn
.endc
.include benches/inc/trim_search.inc
.control
set filetype=ascii
noise v(outp,outn) vsrcp dec 20 1k 20meg 1
setplot previous
write noise_density.raw
.endc
.end
