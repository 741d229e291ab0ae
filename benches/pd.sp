* pd.sp : power-down supply current, reference off, clock running
* ----------------------------------------------------------------------------
* pd stays high, so the release in the front end never comes within the run.
* The current is the supply's mean over 2 us, 32 clock periods.

.include $ROOT/benches/macro_tran.inc
.param t_release = 10u

.control
let t_stop = 4e-6
tran 1n $&t_stop 0 5n

* a stopped run prints no figure
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end

meas tran idd_mean avg i(vdd) from=2u to=4u
let idd = -idd_mean * 1e6
echo "idd_ua = $&idd"
.endc
.end
