* Middlebrook double injection across one probe or a probe pair
* Each probe is a 0 V source from x (driving side) to y and a current source
* into y. Set loop_vp, loop_ip, loop_xp, loop_yp and their _n twins to the
* names, and loop_sign to -1 (antiphase pair), 1 (in-phase pair) or 0 (the p
* probe alone, with the _n names repeating the p ones).
.control
if $loop_sign < 0
  set loop_phase = 180
else
  set loop_phase = 0
end

* voltage injection
alter $loop_ip acmag=0
alter $loop_in acmag=0
alter $loop_vp acmag=1
alter $loop_vn acmag=1
alter $loop_vn acphase=$loop_phase
ac dec 40 1k 1g
let loop_tv = -(v($loop_xp) + ($loop_sign)*v($loop_xn))/(v($loop_yp) + ($loop_sign)*v($loop_yn))
set loop_vplot = $curplot

* current injection
alter $loop_vp acmag=0
alter $loop_vn acmag=0
alter $loop_ip acmag=1
alter $loop_in acmag=1
alter $loop_in acphase=$loop_phase
ac dec 40 1k 1g
let loop_isum = i($loop_vp) + ($loop_sign)*i($loop_vn)
let loop_ti = -loop_isum/(loop_isum + 1 + ($loop_sign)^2)
let loop_t = ({$loop_vplot}.loop_tv*loop_ti - 1)/({$loop_vplot}.loop_tv + loop_ti + 2)
let loop_db = db(loop_t)
let loop_deg = cph(loop_t)*180/pi
meas ac loop_ugf when loop_db=0 fall=1
meas ac loop_phu find loop_deg when loop_db=0 fall=1
meas ac loop_g10k find loop_db at=10k
meas ac loop_g200k find loop_db at=200k
let loop_pm = 180 + loop_phu
let loop_ugf_mhz = loop_ugf/1e6

alter $loop_ip acmag=0
alter $loop_in acmag=0
alter $loop_in acphase=0
.endc
