HD3 of a known two-tone signal
* 0.3 V fundamental at 200 kHz, third harmonic 65 dB down, a larger second
* harmonic 50 dB down and a DC offset, which must not count.
bp outp 0 v={0.45 + 0.15*sin(2*pi*200k*time) + 0.15*5.6234e-4*sin(2*pi*600k*time + 0.7) + 0.15*3.1623e-3*sin(2*pi*400k*time)}
bn outn 0 v={0.45 - 0.15*sin(2*pi*200k*time) - 0.15*5.6234e-4*sin(2*pi*600k*time + 0.7) + 0.15*3.1623e-3*sin(2*pi*400k*time)}
.control
set num_threads=1
set hd3_freq = 200k
tran 5n 15u 5u
.endc
.include benches/inc/hd3.inc
.control
echo "hd3_dbc = $&hd3_dbc"
echo "vpp = $&hd3_vpp"
.endc
.end
