loop probe on a known single-ended two-pole loop
* Loop gain 200 with poles at 10 kHz (driver) and 10 MHz (load), and a load
* that draws current from the driver's 1 kohm output.
e1 d0 0 0 fb 400
r1 d0 a 1k
c1 a 0 15.915n
eb x0 0 a 0 1
rout x0 x 1k
vprobe x y dc 0 ac 0
iprobe 0 y dc 0 ac 0
rl y l 1k
cl l 0 15.915p
ef f0 0 l 0 0.5
rf f0 fb 1
cf fb 0 1f
rload y 0 1meg
.control
set num_threads=1
set loop_vp = vprobe
set loop_vn = vprobe
set loop_ip = iprobe
set loop_in = iprobe
set loop_xp = x
set loop_xn = x
set loop_yp = y
set loop_yn = y
set loop_sign = 0
.endc
.include benches/inc/loop_probe.inc
.control
echo "ugf_mhz = $&loop_ugf_mhz"
echo "pm_deg = $&loop_pm"
echo "g10k_db = $&loop_g10k"
.endc
.end
