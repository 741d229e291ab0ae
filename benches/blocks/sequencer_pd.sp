* Sequencer power-down current
* ----------------------------------------------------------------------------
* sequencer_pd.sp : sequencer supply current held in power-down
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/sequencer.spice

.param vsupply = 1.32
.temp 125
.options num_threads=1 method=gear

* ---------------------------------------------------------------- supplies
vdd   vdd 0 {vsupply}

* ---------------------------------------------------------------- stimulus
vclk  clk_src 0 pulse(0 {vsupply} 10n 100p 100p 31.15n 62.5n)
vpd   pd_src  0 {vsupply}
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
save v(en) v(servo_wide) v(xseq.gated_clk) i(vdd)
let t_stop = 1.5e-6
tran 1n $&t_stop

* a stopped run prints no figure
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end

let idd      = 1
let en_max   = -1
let wide_min = -1
let gclk_max = -1

* sixteen whole clock periods
meas tran idd      avg i(vdd) from=0.5u to=1.5u
meas tran en_max   max v(en) from=0.5u to=1.5u
meas tran wide_min min v(servo_wide) from=0.5u to=1.5u
meas tran gclk_max max v(xseq.gated_clk) from=0.5u to=1.5u

if idd > 0 or en_max < 0 or wide_min < 0 or gclk_max < 0
  echo "error: a measure failed"
  quit 1
end

let idd_pd_ua = -idd * 1e6
echo "idd_pd_ua = $&idd_pd_ua"
echo "en_v = $&en_max"
echo "wide_v = $&wide_min"
echo "gclk_v = $&gclk_max"
quit 0
.endc

.end
