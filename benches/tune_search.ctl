* ----------------------------------------------------------------------------
* tune_search.ctl : best tuning code at this corner, shared by the benches
* ----------------------------------------------------------------------------
* The best code is the one whose worse f3db error, over minimum and maximum
* gain, is least. Both f3db values fall as the code rises, so the signed worse
* error falls monotonically and a bisection finds its zero crossing in seven
* evaluations. The including deck names its sources vt0..vt4, vg10..vg12,
* vg20..vg23 and vdd, its source nodes sp and sn (open circuit) and its
* outputs outp and outn. On return the tune sources hold the best code
* (vector tune_code) and the gain sources are left at maximum gain.

.control
let vsup = @vdd[dc]

let lo = 0
let hi = 31
let step = 0
let error_lo = 0
let error_hi = 0

while step < 8
  if step = 0
    let code = 0
  else
    if step = 1
      let code = 31
    else
      if hi - lo <= 1
        break
      end
      let code = floor((lo + hi) / 2)
    end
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
    ac dec 200 100k 3meg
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

  * bisection on the sign of the worse error
  if step = 0
    let error_lo = worse
  end
  if step = 1
    let error_hi = worse
  end
  if step >= 2
    if worse > 0
      let lo = code
      let error_lo = worse
    else
      let hi = code
      let error_hi = worse
    end
  end
  let step = step + 1
end

* choose between the bracketing codes
if error_lo <= 0
  let tune_code = 0
else
  if error_hi >= 0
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
