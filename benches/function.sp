* function.sp : whole macro from power-down release, 1 mV tone at 46 dB
* ----------------------------------------------------------------------------
* A 1 mV (peak, differential) 150 kHz tone runs from the start. The record
* from 15 to 35 us (three periods) goes to function_post.py for the gain;
* the active power is the supply's mean over the same window.
* benches/macro_bench.py runs this deck at the corner's best tuning code and
* maximum gain, found beforehand on the core alone.

.include $ROOT/benches/macro_tran.inc
.param tone_peak = 0.5m

.control
set wr_singlescale
set wr_vecnames
alter vpds dc = 0
alter irefs dc = 0
tran 2n 35.5u 0 10n
meas tran idd_mean avg i(vdd) from=15.5u to=35.5u
let p_active = -idd_mean * vsup * 1e3
echo "p_active_mw = $&p_active"
let vin_d = v(inp) - v(inn)
let vout_d = v(outp) - v(outn)
wrdata function_tran.txt vin_d vout_d
.endc
.end
