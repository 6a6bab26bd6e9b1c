cruisefilter response at every trim code
.param code=0 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k
.include benches/inc/filter.inc

.control
set num_threads=1
set wr_singlescale
set code = 0
repeat 8
  alterparam code=$code
  reset
  ac dec 50 10k 100meg
  let response_db = db(v(outp) - v(outn))
  wrdata response_code$code response_db
  meas ac f3db when response_db=-3 fall=1
  let next = $code + 1
  set code = $&next
end
.endc
.end
