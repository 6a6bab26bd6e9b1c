cruisefilter HD3 at a tenth of the cutoff and 0.6 Vpp out, after trim
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0.3 fin={2e5/(1+bw)}
.include benches/inc/filter.inc
.options method=gear reltol=1e-5
* one period to settle, the second measured
.csparam hd3_stop={2/fin} hd3_start={1/fin}

.control
set num_threads=1
set trim_outp = outp
set trim_outn = outn
.endc
.include benches/inc/trim_search.inc
.control
let hd3_fin = mode_fc/10
set hd3_freq = $&hd3_fin
tran 2n $&hd3_stop $&hd3_start 2n
.endc
.include benches/inc/hd3.inc
.control
echo "hd3_dbc = $&hd3_dbc"
echo "out_vpp = $&hd3_vpp"
.endc
.end
