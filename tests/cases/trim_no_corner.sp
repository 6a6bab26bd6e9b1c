trim search on a response with no -3 dB point below 10 MHz
* The search must stop with an error rather than pick a code.
.param code=0 vdd=1.2 c0=1p
.csparam mode_fc=2e6
vsup vdd 0 {vdd}
vin inp 0 dc 0 ac 0.5
ein inn 0 inp 0 -1
rp inp outp 1k
rn inn outn 1k
cp outp 0 {c0*(0.8 + 0.065*code)}
cn outn 0 {c0*(0.8 + 0.065*code)}
.control
set num_threads=1
set trim_outp = outp
set trim_outn = outn
.endc
.include benches/inc/trim_search.inc
.end
