* Time for the output common mode to stay within 10 mV of its final value
* A final value more than 20 mV from the input common mode counts as never
* recovered, and gives the whole run.
.control
let rec_cm = (v(outp) + v(outn))/2
let rec_last = length(rec_cm) - 1
let rec_final = rec_cm[$&rec_last]
let rec_target = (v(inp)[$&rec_last] + v(inn)[$&rec_last])/2
let rec_err = abs(rec_cm - rec_final)
let rec_t = time[$&rec_last]
meas tran rec_t when rec_err=0.01 fall=last
if abs(rec_final - rec_target) > 0.02
  echo "recover: output common mode settles at $&rec_final V, input at $&rec_target V"
  let rec_t = time[$&rec_last]
end
let rec_us = rec_t*1e6
.endc
