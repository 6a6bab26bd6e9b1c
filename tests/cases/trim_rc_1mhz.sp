trim search for the 1 MHz modes on a differential RC with known corners
* f3db = 1/(2 pi R C0 (0.8 + 0.065 code)). With R 1k and C0 180 pF the codes
* give 1.105, 1.025, 0.955, 0.894 MHz at 0 to 3, so code 1 is nearest to
* 1 MHz. A search that kept the 2 MHz target would pick code 0.
.param code=7 vdd=1.26 c0=180p
.csparam mode_fc=1e6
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
