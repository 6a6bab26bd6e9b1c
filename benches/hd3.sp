cruisefilter HD3 at 200 kHz and 0.6 Vpp out, after trim
.param code=3 vin_dc=0 vin_peak=0.3 fin=200k
.include benches/inc/filter.inc
.options method=gear reltol=1e-5

.control
set num_threads=1
set trim_outp = outp
set trim_outn = outn
.endc
.include benches/inc/trim_search.inc
.control
set hd3_freq = 200k
tran 2n 10u 5u 2n
.endc
.include benches/inc/hd3.inc
.control
echo "hd3_dbc = $&hd3_dbc"
echo "out_vpp = $&hd3_vpp"
.endc
.end
