HD3 with the negative output missing
* The measurement must fail rather than read the positive side alone.
bp outp 0 v={0.45 + 0.15*sin(2*pi*200k*time)}
.control
set num_threads=1
set hd3_freq = 200k
tran 5n 15u 5u
.endc
.include benches/inc/hd3.inc
.control
echo "hd3_dbc = $&hd3_dbc"
.endc
.end
