bank_c trim bank capacitance at code 0 and code 7

* supply and trim levels
vsup vdd 0 {vdd}
rcode0 code0 0 1k
rcode7 code7 vdd 1k

* C1 bank, driven differentially at the A common mode
vap0 ap0 0 dc 0.45 ac 0.5
van0 an0 0 dc 0.45 ac -0.5
xc1_code0 ap0 an0 code0 code0 code0 vdd 0 cf_c1bank
vap7 ap7 0 dc 0.45 ac 0.5
van7 an7 0 dc 0.45 ac -0.5
xc1_code7 ap7 an7 code7 code7 code7 vdd 0 cf_c1bank

* C2 bank, output driven, summing node held
vsum0 sum0 0 dc 0.45 ac 0
vout0 out0 0 dc 0.45 ac 1
xc2_code0 sum0 out0 code0 code0 code0 vdd 0 cf_c2bank
vsum7 sum7 0 dc 0.45 ac 0
vout7 out7 0 dc 0.45 ac 1
xc2_code7 sum7 out7 code7 code7 code7 vdd 0 cf_c2bank

.control
set num_threads=1
ac lin 1 100k 100k

* C1 is quoted as the capacitance between A+ and A-, half of what each side carries
let omega = 2*pi*100e3
let c1_code0 = imag(-i(vap0))/omega*1e12
let c1_code7 = imag(-i(vap7))/omega*1e12
let c2_code0 = imag(i(vsum0))/omega*1e12
let c2_code7 = imag(i(vsum7))/omega*1e12
echo "c1_code0_pf = $&c1_code0"
echo "c1_code7_pf = $&c1_code7"
echo "c2_code0_pf = $&c2_code0"
echo "c2_code7_pf = $&c2_code7"
.endc
.end
