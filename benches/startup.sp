cruisefilter common-mode start-up from either rail
.param code=3 vin_dc=0 vin_peak=0 fin=200k vstart=1.2
.include benches/inc/filter.inc
.ic v(outp)={vstart} v(outn)={vstart}
.options method=gear

.control
set num_threads=1
op
set start_vdd = $&v(vdd)
alterparam vstart=$start_vdd
reset
tran 1n 3u
.endc
.include benches/inc/recover.inc
.control
set from_vdd = $&rec_us
echo "recover_from_vdd_us = $from_vdd"
alterparam vstart=0
reset
tran 1n 3u
.endc
.include benches/inc/recover.inc
.control
set from_vss = $&rec_us
echo "recover_from_vss_us = $from_vss"
if $from_vdd > $from_vss
  echo "recover_us = $from_vdd"
else
  echo "recover_us = $from_vss"
end
.endc
.end
