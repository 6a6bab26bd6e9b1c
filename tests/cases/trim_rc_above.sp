trim search where the nearest code lies above 2 MHz
* With R 1k and C0 98 pF the -3 dB points are 2.025 MHz at code 0 and
* 1.873 MHz at code 1, so code 0 is nearest.
.param code=4 vin_dc=0 vdd=1.14 c0=98p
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
.control
op
echo "restored_temp = $&v(circuit_temp)"
echo "restored_vdd = $&v(vdd)"
.endc
.end
