recovery time of an output stuck near the rail
* The outputs settle at 1.15 V, far from the 0.45 V input common mode, so the
* answer is the whole 2 us run.
vinp inp 0 0.45
vinn inn 0 0.45
bp outp 0 v={1.15 + 0.05*exp(-time/100n)}
bn outn 0 v={1.15 + 0.05*exp(-time/100n)}
.control
set num_threads=1
tran 1n 2u
.endc
.include benches/inc/recover.inc
.control
echo "stuck_us = $&rec_us"
.endc
.end
