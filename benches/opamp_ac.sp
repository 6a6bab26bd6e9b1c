cf_opamp open-loop gain and GBW with the filter network and loads
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k
.include benches/inc/drive.inc
vmeas vdd vdda 0

* control pins, awake and out of reset
ven enpin 0 {vdd}
ren enpin en 1k
vrst rstpin 0 0
rrst rstpin cmrst 1k

* network, trim banks and order capacitors at the mid code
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
let ivdd_ma = (i(vmeas) + i(viref)) * 1000
echo ivdd_ma = $&ivdd_ma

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
.endc
.end
