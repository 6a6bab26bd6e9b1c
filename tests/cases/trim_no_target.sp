trim search with no target cutoff
* f3db = 1/(2 pi R C0 (0.8 + 0.065 code)). With R 1k and C0 90 pF the codes
* give 2.211, 2.049, 1.909, 1.787 MHz at 0 to 3, so code 1 is nearest.
.param code=7 vdd=1.26 c0=90p
.temp 85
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
