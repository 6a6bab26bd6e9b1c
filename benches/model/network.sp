model bench: R1 to R3 of cf_rcnet and C1, C2 at two trim codes, half-circuit values
.include setup.spice
.include trim.spice
vsup vdd 0 {vdd}

* trim pins, code 0 and the code under test
.param codea=0
.param bita0={codea - 2*floor(codea/2)} bita1={floor(codea/2) - 2*floor(codea/4)} bita2={floor(codea/4)}
.param bitb0={code - 2*floor(code/2)} bitb1={floor(code/2) - 2*floor(code/4)} bitb2={floor(code/4)}
vta0 ta0 0 {vdd*bita0}
vta1 ta1 0 {vdd*bita1}
vta2 ta2 0 {vdd*bita2}
vtb0 tb0 0 {vdd*bitb0}
vtb1 tb1 0 {vdd*bitb1}
vtb2 tb2 0 {vdd*bitb2}

* Node a driven in antiphase, every other port held at 0.45 V. The currents
* into the held ports give R1 (inp), R2 (outn) and R3 (sump), and the current
* out of ap gives C1.
.subckt drive_a t0 t1 t2 vdd
xnet inp inn ap an sump sumn outp outn cmref 0 cf_rcnet
xc1bank ap an t0 t1 t2 vdd 0 cf_c1bank
xc2bankp sump outn t0 t1 t2 vdd 0 cf_c2bank
xc2bankn sumn outp t0 t1 t2 vdd 0 cf_c2bank
vap ap 0 dc 0.45 ac 0.5
van an 0 dc 0.45 ac -0.5
vinp inp 0 0.45
vinn inn 0 0.45
vsump sump 0 0.45
vsumn sumn 0 0.45
voutp outp 0 0.45
voutn outn 0 0.45
vcmref cmref 0 0.45
.ends drive_a

* Summing nodes driven in antiphase, every other port held. The current
* into the far output gives C2.
.subckt drive_s t0 t1 t2 vdd
xnet inp inn ap an sump sumn outp outn cmref 0 cf_rcnet
xc1bank ap an t0 t1 t2 vdd 0 cf_c1bank
xc2bankp sump outn t0 t1 t2 vdd 0 cf_c2bank
xc2bankn sumn outp t0 t1 t2 vdd 0 cf_c2bank
vsump sump 0 dc 0.45 ac 0.5
vsumn sumn 0 dc 0.45 ac -0.5
vap ap 0 0.45
van an 0 0.45
vinp inp 0 0.45
vinn inn 0 0.45
voutp outp 0 0.45
voutn outn 0 0.45
vcmref cmref 0 0.45
.ends drive_s

xacodea ta0 ta1 ta2 vdd drive_a
xscodea ta0 ta1 ta2 vdd drive_s
xacodeb tb0 tb1 tb2 vdd drive_a
xscodeb tb0 tb1 tb2 vdd drive_s

.control
set num_threads=1
op

* resistors, small signal at 10 Hz, both sides
ac lin 1 10 10
let r1p = 0.5 / real(i(v.xacodeb.vinp))
let r1n = -0.5 / real(i(v.xacodeb.vinn))
let r2p = 0.5 / real(i(v.xacodeb.voutn))
let r2n = -0.5 / real(i(v.xacodeb.voutp))
let r3p = 0.5 / real(i(v.xacodeb.vsump))
let r3n = -0.5 / real(i(v.xacodeb.vsumn))
echo r1p_ohm = $&r1p
echo r1n_ohm = $&r1n
echo r2p_ohm = $&r2p
echo r2n_ohm = $&r2n
echo r3p_ohm = $&r3p
echo r3n_ohm = $&r3n

* capacitors at the cutoff, half circuit
ac lin 1 2meg 2meg
let omega = 2 * pi * 2e6
let c1a = -imag(i(v.xacodea.vap)) / (omega * 0.5)
let c1b = -imag(i(v.xacodeb.vap)) / (omega * 0.5)
let c2a = imag(i(v.xscodea.voutn)) / (omega * 0.5)
let c2b = imag(i(v.xscodeb.voutn)) / (omega * 0.5)
let csuma = -imag(i(v.xscodea.vsump)) / (omega * 0.5) - c2a
let csumb = -imag(i(v.xscodeb.vsump)) / (omega * 0.5) - c2b
let c1a_pf = c1a * 1e12
let c1b_pf = c1b * 1e12
let c2a_pf = c2a * 1e12
let c2b_pf = c2b * 1e12
let csuma_pf = csuma * 1e12
let csumb_pf = csumb * 1e12
echo c1_code0_pf = $&c1a_pf
echo c1_code_pf = $&c1b_pf
echo c2_code0_pf = $&c2a_pf
echo c2_code_pf = $&c2b_pf
echo csum_code0_pf = $&csuma_pf
echo csum_code_pf = $&csumb_pf
.endc
.end
