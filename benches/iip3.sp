* iip3.sp : two-tone IIP3 at minimum gain, with the bench's own floor
* ----------------------------------------------------------------------------
* Tones of -30 dBV each (differential, rms) at 3 and 5.5 MHz, IM3 read at
* 0.5 MHz from 5 to 7 us, one whole period of the product. A linear RC pair
* on the same sources gives the numerical floor of this very run, printed as
* the IIP3 that a perfectly linear chain would read. A reading less than
* 10 dB under the floor (floor_margin_db) is floor-limited, a lower bound.
* iip3_post.py does the spectra.
*
* The window opens after 5 us, because the filters' ringing from the tones'
* start (0.27 us time constant) still leaked into the product's bin at 3 us.
* The servo's integrator still settles from the tones' start, so the output's
* DC drifts through the window; iip3_post.py takes out the mean over one
* window length around each point, which needs the record to 8 us.
* trtol = 1e6 turns off the truncation-error step control, so every step is
* the 1 ns limit: steps that follow the signal fold their error into the
* product's bin at a level proportional to the tones.

.include $ROOT/benches/chain_ac.inc
.param tone_peak = 22.36m

* linear reference for the floor, fed from the ideal source nodes
rfa sp fa 1k
cfa fa cms 159p
rfb sn fb 1k
cfb fb cms 159p

.include $ROOT/benches/tune_search.ctl

.control
set wr_singlescale
set wr_vecnames
alter vg10 dc = 0
alter vg11 dc = 0
alter vg12 dc = 0
alter vg20 dc = 0
alter vg21 dc = 0
alter vg22 dc = 0
alter vg23 dc = 0

* gain at the product's frequency
ac lin 1 0.5meg 0.5meg
let gain_im3 = mag((v(outp) - v(outn)) / (v(sp) - v(sn)))
let gain_floor = mag((v(fa) - v(fb)) / (v(sp) - v(sn)))
print gain_im3 gain_floor > iip3_gain.txt
destroy

* two tones, tight relative tolerance, uniform steps
option reltol = 1e-6 trtol = 1e6
let t_stop = 8e-6
tran 0.5n $&t_stop 0 1n

* a stopped run writes no record
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end

let vin_chain = v(sp) - v(sn)
let vout_chain = v(outp) - v(outn)
let vin_floor = v(sp) - v(sn)
let vout_floor = v(fa) - v(fb)
wrdata iip3_tran.txt vin_chain vout_chain vin_floor vout_floor
.endc
.end
