model bench: cf_opamp open-loop gain and GBW with the network and loads in one mode, as benches/opamp_ac.sp
.include setup.spice
.include mode.spice
.include trim.spice
.param vin_dc=0 vin_peak=0 fin=200k
.include benches/inc/drive.inc
vmeas vdd vdda 0

* control pins, awake and out of reset
ven enpin 0 {vdd}
ren enpin en 1k
vrst rstpin 0 0
rrst rstpin cmrst 1k

* network, trim banks and order capacitors at the code of the trim search
.include benches/inc/network.inc

* op-amp, sense ports on the outputs, first-stage CM loop closed
xop vdda 0 ip in outp outn outp outn cmref s1 s1 iref en cmrst cf_opamp

* Loop opened at the summing nodes. The 1 GH chokes keep the DC path, so the
* operating point is the closed-loop one, and the drive reaches the inputs by 1 F.
lbp sump ip 1e9
lbn sumn in 1e9
cbp ip dp 1
cbn in dn 1
vdp dp 0 dc 0 ac 0.5
vdn dn 0 dc 0 ac -0.5

.control
set num_threads=1
op
alter vsrcp acmag=0
alter vsrcn acmag=0
ac dec 40 1 1e9
let gain_db = vdb(outp,outn) - vdb(ip,in)
meas ac gain_10hz find gain_db at=10
meas ac unity_hz when gain_db=0
let dc_gain_db = gain_10hz
let gbw_mhz = unity_hz / 1e6
echo dc_gain_db = $&dc_gain_db
echo gbw_mhz = $&gbw_mhz

* Input capacitance of each side at the mode's cutoff, which loads the summing node
let input_pf = -imag(i(vdp)) / (0.5 * 2 * pi * frequency) * 1e12
meas ac cin_fc find input_pf at=$&mode_fc
echo input_pf = $&cin_fc
.endc
.end
