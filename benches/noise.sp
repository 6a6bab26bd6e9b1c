cruisefilter integrated output noise after trim
.param code=3 vin_dc=0 vin_peak=0 fin=200k
.include spice/cf_filter.spice
.include benches/inc/drive.inc
xdut vdd 0 inp inn outp outn iref en cmrst t0 t1 t2 cf_filter
ven endrv 0 {vdd}
ren endrv en 200
vrst rstdrv 0 0
rrst rstdrv cmrst 200

.control
set num_threads=1
set trim_outp = outp
set trim_outn = outn
.endc
.include benches/inc/trim_search.inc
.control
noise v(outp,outn) vsrcp dec 40 1k 2meg
let vn_uvrms = onoise_total*1e6
echo "vn_uvrms = $&vn_uvrms"
print all
.endc
.end
