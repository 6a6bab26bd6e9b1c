recovery time of known exponentials
* Outputs fall from 1.2 V to 0.45 V with a 100 ns time constant, so they stay
* within 10 mV after 100n ln(75) = 431.7 ns. From 0 V the answer is
* 100n ln(45) = 380.7 ns.
.param vstart=1.2
vinp inp 0 0.45
vinn inn 0 0.45
bp outp 0 v={0.45 + (vstart - 0.45)*exp(-time/100n) + 0.002*sin(2*pi*20meg*time)}
bn outn 0 v={0.45 + (vstart - 0.45)*exp(-time/100n) - 0.002*sin(2*pi*20meg*time)}
.control
set num_threads=1
tran 1n 2u
.endc
.include benches/inc/recover.inc
.control
echo "from_vdd_us = $&rec_us"
alterparam vstart=0
reset
tran 1n 2u
.endc
.include benches/inc/recover.inc
.control
echo "from_vss_us = $&rec_us"
.endc
.end
