* ----------------------------------------------------------------------------
* model_chain.sp : transistor chain responses for the model comparison
* ----------------------------------------------------------------------------
* Minimum gain (g1 = 0, g2 = 0) and maximum gain (g1 = 7, g2 = 10) at the
* best tuning code, on the frequency grid that the model deck uses.

.include $ROOT/benches/chain_ac.inc
.include $ROOT/benches/op_solver.inc
.include $ROOT/benches/tune_search.ctl

.control
set wr_singlescale
set wr_vecnames
let vsup = @vdd[dc]
let gain_step = 0
while gain_step < 2
  if gain_step = 0
    alter vg10 dc = 0
    alter vg11 dc = 0
    alter vg12 dc = 0
    alter vg21 dc = 0
    alter vg23 dc = 0
  else
    alter vg10 dc = $&vsup
    alter vg11 dc = $&vsup
    alter vg12 dc = $&vsup
    alter vg21 dc = $&vsup
    alter vg23 dc = $&vsup
  end
  alter vg20 dc = 0
  alter vg22 dc = 0
  ac dec 50 100k 2meg
  let gain_db = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
  if gain_step = 0
    wrdata chain_min.txt gain_db
  else
    wrdata chain_max.txt gain_db
  end
  destroy
  let gain_step = gain_step + 1
end
.endc
.end
