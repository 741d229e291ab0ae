* wakeup.sp : output offset after power-down release, maximum gain
* ----------------------------------------------------------------------------
* No signal. Prints vos_peak_mv, the largest differential output from 10 to
* 30 us after release, t_narrow_us, when servo_wide at the servo switch falls
* through half supply, and vint_peak_mv, the integrator's largest excursion
* from 0.6 V on either side over the same window.
* benches/macro_bench.py runs this deck at the corner's best tuning code and
* maximum gain, found beforehand on the core alone.
* The sequencer is its gate netlist in d_cosim, because as transistors it took
* 22 CPU minutes a run.

.include $ROOT/benches/macro_tran_cosim.inc

* 16 MHz clock as a full-swing sine through the source resistance
* A pulse source forces four time points a period on the whole core, which
* the 55 mismatch runs can't afford. The bridge samples the sine's crossings
* at every time point, so tmax stays well under the half period. A digital
* clock from d_osc with 50 ns steps took a run at typical from 266 to 27 CPU
* seconds (design notes, Section 3.12), but stopped with "timestep too small"
* at node nref 1.3 us into two of the eleven runs at ss_cold in the CI run of
* commit 2633e67, so this bench keeps the sine until that is understood.
vclk  clks 0    sin({vdd / 2} {vdd / 2} 16meg)
rclk  clks clk  1k
cclk  clk  0    20f
aclk  [%vd(clk 0)] [clk_d] clock_in
.model clock_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
+               rise_delay=20p fall_delay=20p

.control
let t_stop = 30.5e-6
tran 2n $&t_stop 0 10n

* a stopped run prints no figure
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end

let vout = v(outp) - v(outn)
let vint_p = abs(v(xdut.xcore.xservo.op) - 0.6)
let vint_n = abs(v(xdut.xcore.xservo.on) - 0.6)
meas tran vos_max max vout from=10.5u to=30.5u
meas tran vos_min min vout from=10.5u to=30.5u
meas tran vint_p_max max vint_p from=10.5u to=30.5u
meas tran vint_n_max max vint_n from=10.5u to=30.5u
let t_fall = -1
meas tran t_fall when v(xdut.servo_wide)=0.6 fall=1
if t_fall < 0
  echo "error: servo_wide did not fall"
  quit 1
end
let vos_peak = 1e3 * max(abs(vos_max), abs(vos_min))
let vint_peak = 1e3 * max(vint_p_max, vint_n_max)
let t_narrow = (t_fall - 0.5e-6) * 1e6
echo "vos_peak_mv = $&vos_peak"
echo "vint_peak_mv = $&vint_peak"
echo "t_narrow_us = $&t_narrow"
.endc
.end
