cruisefilter loop stability with the network and 2 pF loads in place
* cf_filter's connections, with a probe pair between the op-amp outputs and
* all that they drive (sense ports included), and a probe in the first
* stage's own common-mode loop between stage1cm and loadgate.
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k
.include benches/inc/drive.inc

.include benches/inc/leaves.inc

.include benches/inc/network.inc
xamp vdd 0 sump sumn xoutp xoutn outp outn cmref s1x s1y iref en cmrst cf_opamp
cwap ap 0 20f
cwan an 0 20f
cwmp mp 0 20f
cwmn mn 0 20f
cwsp sump 0 10f
cwsn sumn 0 10f
cwop outp 0 25f
cwon outn 0 25f
cwcm cmref 0 10f
ven endrv 0 {vdd}
ren endrv en 200
vrst rstdrv 0 0
rrst rstdrv cmrst 200

* probes
vprobep xoutp outp dc 0 ac 0
vproben xoutn outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0
vprobe1 s1x s1y dc 0 ac 0
iprobe1 0 s1y dc 0 ac 0

.control
set num_threads=1
set trim_outp = outp
set trim_outn = outn
.endc
.include benches/inc/trim_search.inc
.control
alter vsrcp acmag=0
alter vsrcn acmag=0
set loop_vp = vprobep
set loop_vn = vproben
set loop_ip = iprobep
set loop_in = iproben
set loop_xp = xoutp
set loop_xn = xoutn
set loop_yp = outp
set loop_yn = outn
set loop_sign = -1
.endc
.include benches/inc/loop_probe.inc
.control
set pm_dm = $&loop_pm
echo "pm_dm_deg = $pm_dm"
echo "ugf_dm_mhz = $&loop_ugf_mhz"
echo "gain_dm_200k_db = $&loop_g200k"
set loop_sign = 1
.endc
.include benches/inc/loop_probe.inc
.control
set pm_cmfb = $&loop_pm
echo "pm_cmfb_deg = $pm_cmfb"
echo "ugf_cm_mhz = $&loop_ugf_mhz"
echo "gain_cm_10k_db = $&loop_g10k"
set loop_vp = vprobe1
set loop_vn = vprobe1
set loop_ip = iprobe1
set loop_in = iprobe1
set loop_xp = s1x
set loop_xn = s1x
set loop_yp = s1y
set loop_yn = s1y
set loop_sign = 0
.endc
.include benches/inc/loop_probe.inc
.control
set pm_stage1 = $&loop_pm
echo "pm_stage1_deg = $pm_stage1"
echo "ugf_stage1_mhz = $&loop_ugf_mhz"
if $pm_cmfb < $pm_stage1
  set pm_cm = $pm_cmfb
else
  set pm_cm = $pm_stage1
end
echo "pm_cm_deg = $pm_cm"
.endc
.end
