cruisefilter common-mode start-up from either rail
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k vstart=1.2
.include benches/inc/filter.inc
* Outputs held at vstart through the operating point and released at 1 ns.
* An .ic at the rail was dropped when the operating point fell back to its
* transient form, which it does at slow with the outputs at vdd.
vhold hold 0 {vstart}
vrelease release 0 pwl(0 1 1n 1 2n 0)
sholdp outp hold release 0 holdswitch
sholdn outn hold release 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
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
