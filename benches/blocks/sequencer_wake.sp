* Sequencer wake-up timing
* ----------------------------------------------------------------------------
* sequencer_wake.sp : sequencer gate netlist wake-up timing
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/sequencer.spice

.param vsupply = 1.2
.temp 27
.options num_threads=1 method=gear
* tight tolerances: a loose step across a gated clock edge once upset the count
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17

* ---------------------------------------------------------------- supplies
vdd   vdd 0 {vsupply}

* ---------------------------------------------------------------- stimulus
vclk  clk_src 0 pulse(0 {vsupply} 10n 100p 100p 31.15n 62.5n)
vpd   pd_src  0 pwl(0 {vsupply} 1u {vsupply} 1.0001u 0)
* The 1 kohm sources and 20 fF pin loads keep the input time constants near the edge
* rate. With 100 ohm, the gear steps collapsed at clock breakpoints.
rclk  clk_src clk 1k
rpd   pd_src  pd  1k
cclk  clk     0   20f
cpd   pd      0   20f

* ---------------------------------------------------------------- device
xseq  clk pd en servo_wide vdd 0 sequencer
cen   en         0 20f
cwide servo_wide 0 20f

* ---------------------------------------------------------------- analysis
.control
save v(vdd) v(pd) v(en) v(servo_wide) v(xseq.gated_clk) v(xseq.release_sync.1) i(vdd)
let t_stop = 11e-6
tran 0.1n $&t_stop 0 0.5n

* a stopped run prints no figure
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end

* a failed measure keeps its old value, so each starts out of range
let t_pd          = -1
let t_en          = -1
let t_sync        = -1
let t_wide        = -1
let wide_at_pd    = -1
let en_at_pd      = -1
let gclk_pd_max   = -1
let gclk_idle_max = -1
let idd_awake     = 1

let half = v(vdd)[0] / 2
meas tran t_pd   when v(pd)=$&half fall=1
meas tran t_en   when v(en)=$&half rise=1
meas tran t_sync when v(xseq.release_sync.1)=$&half rise=1
meas tran t_wide when v(servo_wide)=$&half fall=1
meas tran wide_at_pd  find v(servo_wide) at=0.9u
meas tran en_at_pd    find v(en) at=0.9u
meas tran gclk_pd_max max v(xseq.gated_clk) from=0.1u to=0.99u
meas tran gclk_idle_max max v(xseq.gated_clk) from=10.3u to=11u
meas tran idd_awake avg i(vdd) from=10.5u to=11u

if t_pd < 0 or t_en < 0 or t_sync < 0 or t_wide < 0
  echo "error: an edge was not found"
  quit 1
end
if wide_at_pd < 0 or en_at_pd < 0 or gclk_pd_max < 0 or gclk_idle_max < 0 or idd_awake > 0
  echo "error: a level was not found"
  quit 1
end

let en_delay_ns   = (t_en - t_pd) * 1e9
let sync_ns       = (t_sync - t_pd) * 1e9
let wide_us       = (t_wide - t_pd) * 1e6
let cycles        = (t_wide - t_sync) / 62.5e-9
let gclk_pd_v     = gclk_pd_max
let gclk_idle_v   = gclk_idle_max
let idd_awake_ua  = -idd_awake * 1e6
echo "en_delay_ns = $&en_delay_ns"
echo "sync_ns = $&sync_ns"
echo "wide_us = $&wide_us"
echo "wide_pd_v = $&wide_at_pd"
echo "en_pd_v = $&en_at_pd"
echo "gclk_pd_v = $&gclk_pd_v"
echo "gclk_idle_v = $&gclk_idle_v"
echo "idd_awake_ua = $&idd_awake_ua"
echo "counted_cycles = $&cycles"
if abs(cycles - 144) > 0.25
  echo "error: the counter held servo_wide for $&cycles cycles, not 144"
  quit 1
end
quit 0
.endc

.end
