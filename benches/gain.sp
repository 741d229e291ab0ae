* gain.sp : gain of every code pair at 100 kHz
* ----------------------------------------------------------------------------
* Prints gain_err_db for each of the 88 valid code pairs (nominal 12 + 2*(g1 +
* g2) dB) and step_db for each step of g1 at every g2 and of g2 at every g1.
* The tuning code is the best one for this corner (tune_search.ctl).

.include $ROOT/benches/chain_ac.inc
.include $ROOT/benches/op_solver.inc
.include $ROOT/benches/tune_search.ctl

.control
let vsup = @vdd[dc]
let gains = vector(88)
let g1 = 0
while g1 < 8
  let v10 = (g1 - 2 * floor(g1 / 2)) * vsup
  let v11 = (floor(g1 / 2) - 2 * floor(g1 / 4)) * vsup
  let v12 = floor(g1 / 4) * vsup
  alter vg10 dc = $&v10
  alter vg11 dc = $&v11
  alter vg12 dc = $&v12
  let g2 = 0
  while g2 < 11
    let v20 = (g2 - 2 * floor(g2 / 2)) * vsup
    let v21 = (floor(g2 / 2) - 2 * floor(g2 / 4)) * vsup
    let v22 = (floor(g2 / 4) - 2 * floor(g2 / 8)) * vsup
    let v23 = floor(g2 / 8) * vsup
    alter vg20 dc = $&v20
    alter vg21 dc = $&v21
    alter vg22 dc = $&v22
    alter vg23 dc = $&v23
    ac lin 1 100k 100k
    let gains[11 * g1 + g2] = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
    destroy
    let gain_keep = gains[11 * g1 + g2]
    let err = gain_keep - (12 + 2 * (g1 + g2))
    echo "gain: g1 $&g1 g2 $&g2 gain $&gain_keep"
    echo "gain_err_db = $&err"
    let g2 = g2 + 1
  end
  let g1 = g1 + 1
end

* steps of g2 at every g1, then of g1 at every g2
let g1 = 0
while g1 < 8
  let g2 = 1
  while g2 < 11
    let step = gains[11 * g1 + g2] - gains[11 * g1 + g2 - 1]
    echo "step_db = $&step"
    let g2 = g2 + 1
  end
  let g1 = g1 + 1
end
let g2 = 0
while g2 < 11
  let g1 = 1
  while g1 < 8
    let step = gains[11 * g1 + g2] - gains[11 * (g1 - 1) + g2]
    echo "step_db = $&step"
    let g1 = g1 + 1
  end
  let g2 = g2 + 1
end
.endc
.end
