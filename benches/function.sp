* function.sp : whole macro from power-down release, 1 mV tone at 46 dB
* ----------------------------------------------------------------------------
* A 1 mV (peak, differential) 150 kHz tone runs from the start. The record
* from 15 to 35 us (three periods) goes to function_post.py for the gain;
* the active power is the supply's mean over the same window. The sequencer
* is its gate netlist in d_cosim, so its own supply current is not in the
* power figure. Nor is the clk buffer's switching (0.4 uW at typical),
* because its pulses end at 11 us.
* benches/macro_bench.py runs this deck at the corner's best tuning code and
* maximum gain, found beforehand on the core alone.

.include $ROOT/benches/macro_tran_cosim.inc
.param tone_peak = 0.5m

* 16 MHz clock, 2 ns edges through the source resistance
* The d_cosim view takes a digital clock, so the deck places the macro's kit
* buffer on clk, as in spice/sunlath.spice, and a bridge ahead of it. The
* pulses end at 11 us, 176 periods, because the sequencer gates its own clock
* after the count and every edge forces short steps on the whole core.
vclk   clks  0   pulse(0 {vdd} 0 2n 2n 29.25n 62.5n 176)
rclk   clks  clk 1k
cclk   clk   0   20f
xbufck clk_b clk vdd 0 sg13g2_buf_1
aclk   [%vd(clk_b 0)] [clk_d] clock_in
.model clock_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
+               rise_delay=20p fall_delay=20p

.control
set wr_singlescale
set wr_vecnames
let t_stop = 35.5e-6
* 100 ns steps give the tone 67 points a period, which function_post.py reads
* through linear interpolation.
tran 10n $&t_stop 0 100n

* a stopped run prints no figure
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end

* a sequencer still in wide mode when the clock stops gives no figure
let wide_end = 1
meas tran wide_end find v(xdut.servo_wide) at=15.5u
if wide_end > v(vdd)[0] / 2
  echo "error: servo_wide is still high at 15.5 us"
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
