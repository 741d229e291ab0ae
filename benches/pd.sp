* pd.sp : power-down supply current, reference off, clock running
* ----------------------------------------------------------------------------
* pd stays high, so the release in the front end never comes within the run.
* The current is the supply's mean over 2 us, 32 clock periods.

.include $ROOT/benches/macro_tran.inc
.param t_release = 10u

.control
alter vpds dc = 0
alter irefs dc = 0
tran 1n 4u 0 5n
meas tran idd_mean avg i(vdd) from=2u to=4u
let idd = -idd_mean * 1e6
echo "idd_ua = $&idd"
.endc
.end
