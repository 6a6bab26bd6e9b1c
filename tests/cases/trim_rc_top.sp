trim search where every code lies above 2 MHz
* f3db = 1/(2 pi R C0 (0.8 + 0.065 code)). With R 1k and C0 60.39 pF the codes
* give 2.486, 2.343, 2.215, 2.100 MHz at 4 to 7,
* so the search runs off the top of the bank and keeps code 7.
.param code=0 vdd=1.14 c0=60.39p
.csparam mode_fc=2e6
.temp -20
vsup vdd 0 {vdd}
btemp circuit_temp 0 v=temper
rtemp circuit_temp 0 1meg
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
