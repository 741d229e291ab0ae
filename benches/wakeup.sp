* wakeup.sp : output offset after power-down release, maximum gain
* ----------------------------------------------------------------------------
* No signal. Prints vos_peak_mv, the largest differential output from 10 to
* 30 us after release, t_narrow_us, when servo_wide at the servo switch falls
* through half supply, and vint_peak_mv, the integrator's largest excursion
* from 0.6 V on either side over the same window. The differential output,
* its common mode and servo_wide go to wakeup_wave.txt for the datasheet's
* curve, which macro_bench.py thins to a 20 ns grid.
* benches/macro_bench.py runs this deck at the corner's best tuning code and
* maximum gain, found beforehand on the core alone.
* The sequencer is its gate netlist in d_cosim, because as transistors it took
* 22 CPU minutes a run.

.include $ROOT/benches/macro_tran_cosim.inc

* 16 MHz clock, digital, straight into the sequencer
* Analog clock edges force short steps on the whole core, and the 55 mismatch
* runs of this bench can't afford them. This clock never reaches the analog
* solver, so the bench does not exercise the clk pin or its kit buffer. The
* power-down bench drives that buffer with 2 ns edges for its whole run and
* the function bench up to 11 us, past the count. Phase 180 starts the clock
* high, so it rises at every multiple of 62.5 ns.
aclk  0 clk_d clock_16m
.model clock_16m d_osc cntl_array=[0 1] freq_array=[16meg 16meg]
+                init_phase=180 rise_delay=1p fall_delay=1p

* step pacing, not part of the macro
* With 50 ns steps two ss_cold runs stopped with "timestep too small" at
* node nref, 1.31 and 1.32 us into the run, while the op-amps' restart guards
* were firing after release; with 10 ns both ran to the end (design notes,
* Section 3.12). ngspice takes one step limit for a whole run, so the limit
* is 100 ns and this pair of 10 MHz sines on 1 pF holds the steps under
* 10 ns by their truncation error from 0.4 to 2.5 us, around the release at
* 0.5 us. Neither value jumps where they start or end, and neither loads a
* node of the macro.
bpace  pace_s 0 v = time > 0.4u ? (time < 2.5u ? sin(6.2831853e7 * time) : 0) : 0
cpace  pace_s 0 1p
bpacq  pace_c 0 v = time > 0.4u ? (time < 2.5u ? cos(6.2831853e7 * time) : 1) : 1
cpacq  pace_c 0 1p

.control
let t_stop = 30.5e-6
tran 2n $&t_stop 0 100n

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

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
let vout_d = vout
let vout_cm = (v(outp) + v(outn)) / 2
let servo_wide = v(xdut.servo_wide)
wrdata wakeup_wave.txt vout_d vout_cm servo_wide
.endc
.end
