cf_opamp asleep, supply current and its branches from vdd
.param code=3 bw=0 order=0 vin_dc=0 vin_peak=0 fin=200k
.include benches/inc/drive.inc
vmeas vdd vdda 0

* enable low, reset held high as the sequencer does in sleep
ven enpin 0 0
ren enpin en 1k
vrst rstpin 0 {vdd}
rrst rstpin cmrst 1k

* network, trim banks and order capacitors at the mid code
.include benches/inc/network.inc

xop vdda 0 sump sumn outp outn outp outn cmref s1 s1 iref en cmrst cf_opamp

.options method=gear reltol=1e-4

.control
set num_threads=1
save all @n.xop.xmhead.nsg13_lv_pmos[ids] @n.xop.xmtail.nsg13_lv_pmos[ids] @n.xop.xmoutpp.nsg13_lv_pmos[ids]
save @n.xop.xmoutpn.nsg13_lv_pmos[ids] @n.xop.xmpref.nsg13_lv_pmos[ids] @n.xop.xmcmta.nsg13_lv_pmos[ids]
save @n.xop.xmcmtb.nsg13_lv_pmos[ids] @n.xop.xmcmpm.nsg13_lv_pmos[ids] @n.xop.xmcmpo.nsg13_lv_pmos[ids]
save @n.xop.xmclpb.nsg13_lv_pmos[ids] @n.xop.xmclpm.nsg13_lv_pmos[ids] @n.xop.xmclpg.nsg13_lv_pmos[ids]
save @n.xop.xminvp.nsg13_lv_pmos[ids]
tran 10n 20u

* totals, averaged over the last 2 us
meas tran ivdd avg i(vmeas) from=18u to=20u
meas tran iiref avg i(viref) from=18u to=20u
let ivdd_ua = (ivdd + iiref) * 1e6
let iref_ua = iiref * 1e6
echo ivdd_ua = $&ivdd_ua
echo iref_ua = $&iref_ua

* branches from vdd: the header feeds every branch on vddh
meas tran i_header avg @n.xop.xmhead.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_tail avg @n.xop.xmtail.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_source_p avg @n.xop.xmoutpp.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_source_n avg @n.xop.xmoutpn.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_bias avg @n.xop.xmpref.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_cmfb_tail_a avg @n.xop.xmcmta.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_cmfb_tail_b avg @n.xop.xmcmtb.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_cmfb_diode avg @n.xop.xmcmpm.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_cmfb_mirror avg @n.xop.xmcmpo.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_clamp_pbias avg @n.xop.xmclpb.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_clamp_cmpm avg @n.xop.xmclpm.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_clamp_pgate2 avg @n.xop.xmclpg.nsg13_lv_pmos[ids] from=18u to=20u
meas tran i_inverter avg @n.xop.xminvp.nsg13_lv_pmos[ids] from=18u to=20u
let header_ua = abs(i_header) * 1e6
let tail_ua = abs(i_tail) * 1e6
let source_p_ua = abs(i_source_p) * 1e6
let source_n_ua = abs(i_source_n) * 1e6
let bias_ua = abs(i_bias) * 1e6
let cmfb_tail_a_ua = abs(i_cmfb_tail_a) * 1e6
let cmfb_tail_b_ua = abs(i_cmfb_tail_b) * 1e6
let cmfb_diode_ua = abs(i_cmfb_diode) * 1e6
let cmfb_mirror_ua = abs(i_cmfb_mirror) * 1e6
let clamp_pbias_ua = abs(i_clamp_pbias) * 1e6
let clamp_cmpm_ua = abs(i_clamp_cmpm) * 1e6
let clamp_pgate2_ua = abs(i_clamp_pgate2) * 1e6
let inverter_ua = abs(i_inverter) * 1e6
echo branch_header_ua = $&header_ua
echo branch_tail_ua = $&tail_ua
echo branch_source_p_ua = $&source_p_ua
echo branch_source_n_ua = $&source_n_ua
echo branch_bias_ua = $&bias_ua
echo branch_cmfb_tail_a_ua = $&cmfb_tail_a_ua
echo branch_cmfb_tail_b_ua = $&cmfb_tail_b_ua
echo branch_cmfb_diode_ua = $&cmfb_diode_ua
echo branch_cmfb_mirror_ua = $&cmfb_mirror_ua
echo branch_clamp_pbias_ua = $&clamp_pbias_ua
echo branch_clamp_cmpm_ua = $&clamp_cmpm_ua
echo branch_clamp_pgate2_ua = $&clamp_pgate2_ua
echo branch_inverter_ua = $&inverter_ua
echo branch_iref_ua = $&iref_ua
.endc
.end
