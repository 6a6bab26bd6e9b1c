* cf_filter under test, awake and out of reset
.include spice/cf_filter.spice
.include benches/inc/drive.inc
xdut vdd 0 inp inn outp outn iref en cmrst t0 t1 t2 bw order cf_filter
ven endrv 0 {vdd}
ren endrv en 200
vrst rstdrv 0 0
rrst rstdrv cmrst 200
