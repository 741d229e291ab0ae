* response.sp : -3 dB corner and ripple with the best tuning code
* ----------------------------------------------------------------------------
* Prints f3db_mhz at minimum and maximum gain and writes both responses for
* response_post.py, which prints the ripple of each.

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
  ac dec 200 100k 3meg
  let gain_db = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
  let target = gain_db[0] - 3
  meas ac f3 when gain_db = target fall = 1
  let f3db = f3 / 1e6
  echo "f3db_mhz = $&f3db"
  if gain_step = 0
    wrdata response_min.txt gain_db
  else
    wrdata response_max.txt gain_db
  end
  destroy
  let gain_step = gain_step + 1
end
.endc
.end
