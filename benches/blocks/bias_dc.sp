* Bias block output currents, common mode and supply current
* ----------------------------------------------------------------------------
* bias_dc.sp : bias currents, vcm and supply current
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/bias.spice

.param vsupply = 1.2
.temp 27
.options num_threads=1 method=gear

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vsupply}
vdrv  vdrv  0 {vsupply}
vref  vref  0 {vsupply}
vsub  sub!  0 0
.global sub!

* ---------------------------------------------------------------- stimulus
* Power-down until 3 us. The outputs then sit at 0.45 V, 0.3 V and 0.5 V in turn.
ven   en_src 0 pwl(0 0 3u 0 3.0001u {vsupply})
xen   en en_src vdrv 0 sg13g2_buf_1
iref  vref iref pwl(0 0 3u 0 3.01u 10u)
vinp  inp_src 0 0.6
vinn  inn_src 0 0.6
rinp  inp_src inp 250
rinn  inn_src inn 250

* ---------------------------------------------------------------- loads
.param outputs_a = 0.45 outputs_b = 0.3 outputs_c = 0.5
vib1  ib1 0 pwl(0 {outputs_a} 8u {outputs_a} 8.01u {outputs_b} 10u {outputs_b} 10.01u {outputs_c})
vib2  ib2 0 pwl(0 {outputs_a} 8u {outputs_a} 8.01u {outputs_b} 10u {outputs_b} 10.01u {outputs_c})
vib3  ib3 0 pwl(0 {outputs_a} 8u {outputs_a} 8.01u {outputs_b} 10u {outputs_b} 10.01u {outputs_c})
vib4  ib4 0 pwl(0 {outputs_a} 8u {outputs_a} 8.01u {outputs_b} 10u {outputs_b} 10.01u {outputs_c})
vib5  ib5 0 pwl(0 {outputs_a} 8u {outputs_a} 8.01u {outputs_b} 10u {outputs_b} 10.01u {outputs_c})
cena  en_a  0 3p
cenb  enb_a 0 3p

* ---------------------------------------------------------------- device
xbias iref en inp inn vcm ib1 ib2 ib3 ib4 ib5 en_a enb_a vdd 0 bias

* ---------------------------------------------------------------- analysis
.control
save v(vcm) v(en_a) v(enb_a) i(vdd) i(vib1) i(vib2) i(vib3) i(vib4) i(vib5)
let t_stop = 12e-6
tran 10n $&t_stop

* a stopped run prints no figure
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end

* a failed measure keeps its old value, so each starts out of range
let idd_pd = 1
let idd_on = 1
let vcm_avg = -1
meas tran idd_pd avg i(vdd) from=2u to=3u
meas tran idd_on avg i(vdd) from=7.5u to=8u
meas tran vcm_avg avg v(vcm) from=7.5u to=8u
if idd_pd > 0 or idd_on > 0 or vcm_avg < 0
  echo "error: a supply or vcm measure failed"
  quit 1
end

* output currents at 0.45 V, then the worst error over 0.3 to 0.5 V
let nominal   = vector(5)
let nominal[0] = 20
let nominal[1] = 10
let nominal[2] = 10
let nominal[3] = 10
let nominal[4] = 10
let at_045    = vector(5)
let error_max = 0
let windows   = vector(3)
let windows[0] = 8u
let windows[1] = 10u
let windows[2] = 12u
let index = 0
while index < 5
  let window = 0
  while window < 3
    let stop  = windows[window]
    let start = stop - 0.5u
    let current = -1
    let source = index + 1
    meas tran current avg i(vib{$&source}) from=$&start to=$&stop
    if current < 0
      echo "error: output ib$&source not measured"
      quit 1
    end
    let current_ua = current * 1e6
    if window = 0
      let at_045[index] = current_ua
    end
    let error = abs(current_ua / nominal[index] - 1) * 100
    if error > error_max
      let error_max = error
    end
    let window = window + 1
  end
  let index = index + 1
end

let ib1_ua    = at_045[0]
let ib2_ua    = at_045[1]
let ib3_ua    = at_045[2]
let ib4_ua    = at_045[3]
let ib5_ua    = at_045[4]
let vcm_v     = vcm_avg
let idd_ua    = -idd_on * 1e6
let idd_pd_ua = -idd_pd * 1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "ib4_ua = $&ib4_ua"
echo "ib5_ua = $&ib5_ua"
echo "ib_err_pct = $&error_max"
echo "vcm_v = $&vcm_v"
echo "idd_ua = $&idd_ua"
echo "idd_pd_ua = $&idd_pd_ua"
quit 0
.endc

.end
