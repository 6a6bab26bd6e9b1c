* Trim search at 27 C and 1.2 V, then back to the corner
* Needs .param code, the mode's cutoff mode_fc (drive.inc), the supply source vsup fed from {vdd}, and trim_outp and
* trim_outn set to the output nodes of the filter that is searched. The corner
* is read from the deck, not from an operating point, because the sleeping
* macro's operating point can fail at slow.
.control
set trim_temp_corner = $temp
let trim_vdd_now = @vsup[dc]
set trim_vdd_corner = $&trim_vdd_now
set trim_best = -1
set trim_best_err = 1e30
set trim_code = 0

repeat 8
  alterparam code=$trim_code
  alterparam vdd=1.2
  reset
  option temp=27
  ac dec 50 10k 10meg
  let trim_db = db(v($trim_outp) - v($trim_outn))
  let trim_f3 = 0
  meas ac trim_g0 find trim_db at=10k
  let trim_level = trim_g0 - 3
  meas ac trim_f3 when trim_db=$&trim_level fall=1
  if trim_f3 <= 0
    echo "trim search: no -3 dB point at code $trim_code"
    quit 1
  end
  echo "trim code $trim_code f3db_hz $&trim_f3"
  let trim_err = abs(trim_f3 - mode_fc)
  if trim_err < $trim_best_err
    set trim_best = $trim_code
    set trim_best_err = $&trim_err
  end
  let trim_next = $trim_code + 1
  set trim_code = $&trim_next
end

if $trim_best < 0
  echo "trim search: no code chosen, is mode_fc set?"
  quit 1
end
alterparam code=$trim_best
alterparam vdd=$trim_vdd_corner
reset
option temp=$trim_temp_corner
echo "trim_code = $trim_best"
.endc
