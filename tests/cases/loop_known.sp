loop probe on a known differential two-pole loop
* DM loop gain 1000 and CM loop gain 100, poles at 10 kHz and 10 MHz in each
* driver (first pole), and a feedback divider of 1/2 from each output.
edm dp 0 value={-1000*(v(fp)-v(fn)) - 100*(v(fp)+v(fn))}
edn dn 0 value={1000*(v(fp)-v(fn)) - 100*(v(fp)+v(fn))}
bdp dp1 0 v=v(dp)
rp1 dp1 ap 1k
cp1 ap 0 15.915n
rn1 dn ann 1k
cn1 ann 0 15.915n
ebp xp0 0 ap 0 1
ebn xn0 0 ann 0 1
rop xp0 xp 1
ron xn0 xn 1
vprobep xp yp dc 0 ac 0
vproben xn yn dc 0 ac 0
iprobep 0 yp dc 0 ac 0
iproben 0 yn dc 0 ac 0
* second pole in the load, then the divider
rl2p yp lp 1k
cl2p lp 0 15.915p
rl2n yn ln 1k
cl2n ln 0 15.915p
elp fp0 0 lp 0 0.5
eln fn0 0 ln 0 0.5
rfp fp0 fp 1
rfn fn0 fn 1
cfp fp 0 1f
cfn fn 0 1f
.control
set num_threads=1
set loop_vp = vprobep
set loop_vn = vproben
set loop_ip = iprobep
set loop_in = iproben
set loop_xp = xp
set loop_xn = xn
set loop_yp = yp
set loop_yn = yn
set loop_sign = -1
.endc
.include benches/inc/loop_probe.inc
.control
echo "dm_ugf_mhz = $&loop_ugf_mhz"
echo "dm_pm_deg = $&loop_pm"
echo "dm_g10k_db = $&loop_g10k"
set loop_sign = 1
.endc
.include benches/inc/loop_probe.inc
.control
echo "cm_ugf_mhz = $&loop_ugf_mhz"
echo "cm_pm_deg = $&loop_pm"
echo "cm_g10k_db = $&loop_g10k"
.endc
.end
