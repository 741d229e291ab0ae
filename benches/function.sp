* function.sp : whole macro from power-down release, 1 mV tone at 46 dB
* ----------------------------------------------------------------------------
* A 1 mV (peak, differential) 150 kHz tone runs from the start. The record
* from 15 to 35 us (three periods) goes to function_post.py for the gain;
* the active power is the supply's mean over the same window. The sequencer
* is its gate netlist in d_cosim, so its own supply current is not in the
* power figure.
* benches/macro_bench.py runs this deck at the corner's best tuning code and
* maximum gain, found beforehand on the core alone.

.include $ROOT/benches/macro_tran_cosim.inc
.param tone_peak = 0.5m

* 16 MHz clock, 2 ns edges through the source resistance
vclk  clks 0    pulse(0 {vdd} 0 2n 2n 29.25n 62.5n)
rclk  clks clk  1k
cclk  clk  0    20f

.control
set wr_singlescale
set wr_vecnames
let t_stop = 35.5e-6
tran 2n $&t_stop 0 10n

* a stopped run prints no figure
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end

* a servo whose common mode cycles gives no figure
let servo_cm = (v(xdut.xcore.xservo.op) + v(xdut.xcore.xservo.on)) / 2
meas tran servo_cm_max max servo_cm from=15.5u to=35.5u
meas tran servo_cm_min min servo_cm from=15.5u to=35.5u
let servo_cm_pp = (servo_cm_max - servo_cm_min) * 1e3
echo "servo_cm_pp_mv = $&servo_cm_pp"
if servo_cm_pp > 50
  echo "error: the servo's output common mode moves by $&servo_cm_pp mV"
  quit 1
end

meas tran idd_mean avg i(vdd) from=15.5u to=35.5u
let p_active = -idd_mean * v(vdd)[0] * 1e3
echo "p_active_mw = $&p_active"
let vin_d = v(sp) - v(sn)
let vout_d = v(outp) - v(outn)
wrdata function_tran.txt vin_d vout_d
.endc
.end
