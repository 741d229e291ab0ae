* ----------------------------------------------------------------------------
* tune_search.ctl : best tuning code at this corner, shared by the benches
* ----------------------------------------------------------------------------
* The best code is the one whose worse f3db error, over minimum and maximum
* gain, is least. Both f3db values fall as the code rises, so the signed worse
* error falls monotonically, and the best code is one of the two codes beside
* its zero crossing. The search starts at code 15 and steps toward the
* crossing by the whole codes that the slope of the last two evaluations
* predicts, at least one, taking -2.1 % a code at first (codes 0 to 31 span
* +40 to -26 % at typical). That brackets the crossing in three or four
* evaluations at the sign-off corners. From the fifth evaluation on it
* bisects the bracket. The including deck names its sources vt0..vt4,
* vg10..vg12, vg20..vg23 and vdd, its source nodes sp and sn (open circuit)
* and its outputs outp and outn. On return the tune sources hold the best
* code (vector tune_code) and the gain sources are left at maximum gain.

.control
let vsup = @vdd[dc]

* lo is the highest code known to read high, hi the lowest known to read
* low; -1 and 32 stand for none yet
let lo = -1
let hi = 32
let error_lo = 0
let error_hi = 0
let last_code = 15
let last_error = 0
let slope = -0.021
let evals = 0

while evals < 12
  if hi - lo <= 1
    break
  end
  if evals = 0
    let code = 15
  else
    if evals >= 4 & lo >= 0 & hi <= 31
      let code = floor((lo + hi) / 2)
    else
      let jump = -last_error / slope
      if jump > 0
        let code = last_code + max(1, floor(jump))
      else
        let code = last_code - max(1, floor(-jump))
      end
    end
  end
  if code <= lo
    let code = lo + 1
  end
  if code >= hi
    let code = hi - 1
  end

  * tune bits
  let rest = code
  let v0 = (rest - 2 * floor(rest / 2)) * vsup
  let rest = floor(rest / 2)
  let v1 = (rest - 2 * floor(rest / 2)) * vsup
  let rest = floor(rest / 2)
  let v2 = (rest - 2 * floor(rest / 2)) * vsup
  let rest = floor(rest / 2)
  let v3 = (rest - 2 * floor(rest / 2)) * vsup
  let rest = floor(rest / 2)
  let v4 = (rest - 2 * floor(rest / 2)) * vsup
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4

  * minimum gain, then maximum gain
  let worse = 0
  let gain_step = 0
  while gain_step < 2
    if gain_step = 0
      alter vg10 dc = 0
      alter vg11 dc = 0
      alter vg12 dc = 0
      alter vg20 dc = 0
      alter vg21 dc = 0
      alter vg22 dc = 0
      alter vg23 dc = 0
    else
      alter vg10 dc = $&vsup
      alter vg11 dc = $&vsup
      alter vg12 dc = $&vsup
      alter vg20 dc = 0
      alter vg21 dc = $&vsup
      alter vg22 dc = 0
      alter vg23 dc = $&vsup
    end
    ac dec 100 100k 3meg
    let gain_db = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
    let target = gain_db[0] - 3
    meas ac f3 when gain_db = target fall = 1
    let error = f3 / 1e6 - 1
    if abs(error) > abs(worse)
      let worse = error
    end
    destroy
    let gain_step = gain_step + 1
  end
  echo "tune search: code $&code worse f3db error $&worse"

  * secant slope, kept falling, and the bracket
  if evals > 0
    let slope = (worse - last_error) / (code - last_code)
    if slope > -0.005
      let slope = -0.021
    end
  end
  let last_code = code
  let last_error = worse
  if worse > 0
    let lo = code
    let error_lo = worse
  else
    let hi = code
    let error_hi = worse
  end
  let evals = evals + 1
end

if hi - lo > 1
  echo "error: tune search left codes $&lo to $&hi unresolved"
  quit 1
end

* the bracketing code with the smaller error, or an end of the range
if hi = 0
  let tune_code = 0
else
  if lo = 31
    let tune_code = 31
  else
    if abs(error_hi) < abs(error_lo)
      let tune_code = hi
    else
      let tune_code = lo
    end
  end
end
let rest = tune_code
let v0 = (rest - 2 * floor(rest / 2)) * vsup
let rest = floor(rest / 2)
let v1 = (rest - 2 * floor(rest / 2)) * vsup
let rest = floor(rest / 2)
let v2 = (rest - 2 * floor(rest / 2)) * vsup
let rest = floor(rest / 2)
let v3 = (rest - 2 * floor(rest / 2)) * vsup
let rest = floor(rest / 2)
let v4 = (rest - 2 * floor(rest / 2)) * vsup
alter vt0 dc = $&v0
alter vt1 dc = $&v1
alter vt2 dc = $&v2
alter vt3 dc = $&v3
alter vt4 dc = $&v4
echo "tune_code = $&tune_code"
.endc
