* Bench drive and load of the filter pins
* Needs .param code bw order vin_dc vin_peak fin, both voltages differential. The
* source sits behind 1 kohm per side at 0.45 V common mode, and its ac is 1 V
* differential.
vsup vdd 0 {vdd}

* input
vcm srccm 0 0.45
vsrcp srcp srccm dc {vin_dc/2} ac 0.5 sin({vin_dc/2} {vin_peak/2} {fin})
vsrcn srcn srccm dc {-vin_dc/2} ac 0.5 180 sin({-vin_dc/2} {-vin_peak/2} {fin})
rsrcp srcp inp 1k
rsrcn srcn inn 1k

* reference current from a kit mirror on its own supply
vrefsup vddref 0 {vdd}
iset refgate 0 10u
xrefdiode refgate refgate vddref vddref sg13_lv_pmos w=8u l=2u ng=2
xrefout irefsrc refgate vddref vddref sg13_lv_pmos w=8u l=2u ng=2
viref irefsrc iref 0

* trim pins
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}
vtrim0 t0drv 0 {vdd*bit0}
vtrim1 t1drv 0 {vdd*bit1}
vtrim2 t2drv 0 {vdd*bit2}
rtrim0 t0drv t0 200
rtrim1 t1drv t1 200
rtrim2 t2drv t2 200

* mode pins
vbw bwdrv 0 {vdd*bw}
vorder orderdrv 0 {vdd*order}
rbw bwdrv bw 200
rorder orderdrv order 200
.csparam mode_fc={2e6/(1+bw)}

* sampling capacitors, 2 pF each
xloadp outp 0 cap_cmim w=36.5u l=36.5u m=1
xloadn outn 0 cap_cmim w=36.5u l=36.5u m=1
