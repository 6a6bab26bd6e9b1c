* Trim search at 27 C and 1.2 V, then back to the corner
* Needs .param code, the mode's cutoff mode_fc (drive.inc), the supply source vsup fed from {vdd}, and trim_outp and
* trim_outn set to the output nodes of the filter that is searched. The corner
* is read from the deck, not from an operating point, because the sleeping
* macro's operating point can fail at slow.
* The cutoff falls as the code rises, so a bisection finds the first code at
* or below the target in three steps, and the code below it is measured too.
* That takes four or five analyses where a sweep of every code took eight.
* With trim_every_code set (the model sweep, which needs every cutoff) each
* code is measured. The nearest code measured is kept.
.control
set trim_temp_corner = $temp
let trim_vdd_now = @vsup[dc]
set trim_vdd_corner = $&trim_vdd_now
let trim_target = 0
let trim_target = mode_fc
if trim_target <= 0
  echo "trim search: no target cutoff, is mode_fc set?"
  quit 1
end

* cutoff of each code, -1 until measured
let trim_f3_code = unitvec(8)*(-1)
let trim_low = 0
let trim_high = 8

let trim_count = 0
repeat 8
  * bisection first, then the two codes about the crossing
  let trim_next = -1
  if $?trim_every_code
    let trim_next = trim_count
  else
    if trim_low < trim_high
      let trim_next = floor((trim_low + trim_high)/2)
    else
      if trim_high < 8
        if trim_f3_code[trim_high] < 0
          let trim_next = trim_high
        end
      end
      if trim_next < 0
        if trim_high > 0
          if trim_f3_code[trim_high - 1] < 0
            let trim_next = trim_high - 1
          end
        end
      end
    end
  end
  if trim_next < 0
    break
  end
  let trim_count = trim_count + 1

  set trim_code = $&trim_next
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
  let trim_f3_code[trim_next] = trim_f3

  if trim_low < trim_high
    if trim_f3 > trim_target
      let trim_low = trim_next + 1
    else
      let trim_high = trim_next
    end
  end
end

* nearest code measured
let trim_best = -1
let trim_best_err = 1e30
let trim_index = 0
repeat 8
  if trim_f3_code[trim_index] > 0
    let trim_err = abs(trim_f3_code[trim_index] - trim_target)
    if trim_err < trim_best_err
      let trim_best = trim_index
      let trim_best_err = trim_err
    end
  end
  let trim_index = trim_index + 1
end
if trim_best < 0
  echo "trim search: no code chosen"
  quit 1
end

set trim_best = $&trim_best
alterparam code=$trim_best
alterparam vdd=$trim_vdd_corner
reset
option temp=$trim_temp_corner
echo "trim_code = $trim_best"
.endc
