cf_opamp open-loop gain and GBW with the filter network and loads
* supply and current probes
vsup vdd 0 {vdd}
vmeas vdd vdda 0
vgnd vss 0 0

* 10 uA reference from a PMOS mirror on vdd
ibref bref 0 10u
xmb1 bref bref vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
xmb2 irefpin bref vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
viref irefpin iref 0

* control pins, awake and out of reset
ven enpin 0 {vdd}
ren enpin en 1k
vrst rstpin 0 0
rrst rstpin cmrst 1k

* source, 1 kohm per side at 0.45 V
vinp srcp 0 0.45
vinn srcn 0 0.45
rsrcp srcp xinp 1k
rsrcn srcn xinn 1k

* filter network at mid code: R1 10.3k, R2 11.3k, R3 5.6k, C1 10p, C2 5p
xr1p xinp ap vss rppd w=1u l=39.8u m=1 b=0
xr1n xinn an vss rppd w=1u l=39.8u m=1 b=0
xr2p ap outn vss rppd w=1u l=43.7u m=1 b=0
xr2n an outp vss rppd w=1u l=43.7u m=1 b=0
xr3p ap sump vss rppd w=1u l=21.65u m=1 b=0
xr3n an sumn vss rppd w=1u l=21.65u m=1 b=0
xc2p sump outn cap_cmim w=57.7u l=57.7u m=1
xc2n sumn outp cap_cmim w=57.7u l=57.7u m=1
xc1 ap an cap_cmim w=81.6u l=81.6u m=1

* sampling loads and input common-mode divider
xclp outp vss cap_cmim w=36.5u l=36.5u m=1
xcln outn vss cap_cmim w=36.5u l=36.5u m=1
xrcp xinp cmref vss rppd w=1u l=386.6u m=1 b=0
xrcn xinn cmref vss rppd w=1u l=386.6u m=1 b=0

* op-amp, sense ports on the outputs, first-stage CM loop closed
xop vdda vss ip in outp outn outp outn cmref s1 s1 iref en cmrst cf_opamp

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
