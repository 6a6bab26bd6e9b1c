trim search where the nearest code lies below 2 MHz in mid bank
* f3db = 1/(2 pi R C0 (0.8 + 0.065 code)). With R 1k and C0 68.00 pF the codes
* give 2.208, 2.080, 1.967, 1.865 MHz at 4 to 7,
* so code 6 is nearest, from below.
.param code=0 vdd=1.14 c0=68.00p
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
let codes_measured = 0
let index = 0
repeat 8
  if trim_f3_code[index] > 0
    let codes_measured = codes_measured + 1
  end
  let index = index + 1
end
echo "codes_measured = $&codes_measured"
.endc
.end
