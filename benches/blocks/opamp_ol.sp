** opamp_ol.sp : op-amp open-loop gain, bandwidth, swing and power-down current
** ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/opamp.spice
.global sub!

.param vdd=1.2 ibias=10u
.temp 27
.option num_threads=1 method=gear reltol=1e-4

* supplies and references
vsub    sub!  0     0
vref    ref   0     0.6
vcmsrc  cmsrc 0     0.6
rcm     cmsrc vcm   100k
ven     en    0     {vdd}
venb    enb   0     0

* The loop is closed at DC through 1 GH and opened for AC by 1 F. Only the
* differential output is fed back, so the inputs stay at 0.6 V.
vsp     sp    ref   dc 0 ac 0.5
vsn     sn    ref   dc 0 ac -0.5

* capacitive load only
vdd1    vdd1  0     {vdd}
ib1     vdd1  ib1   {ibias}
x1      inp1 inn1 outp1 outn1 vcm ib1 en enb vdd1 0 opamp
c1p     outp1 0     2p
c1n     outn1 0     2p
b1p     fbp1  0     v=0.6-0.5*(v(outp1)-v(outn1))
b1n     fbn1  0     v=0.6+0.5*(v(outp1)-v(outn1))
l1p     fbp1  inp1  1e9
l1n     fbn1  inn1  1e9
cx1p    inp1  sp    1
cx1n    inn1  sn    1

* 2 pF and 2 kohm per side
vdd2    vdd2  0     {vdd}
ib2     vdd2  ib2   {ibias}
x2      inp2 inn2 outp2 outn2 vcm ib2 en enb vdd2 0 opamp
c2p     outp2 0     2p
c2n     outn2 0     2p
r2p     outp2 ref   2k
r2n     outn2 ref   2k
b2p     fbp2  0     v=0.6-0.5*(v(outp2)-v(outn2))
b2n     fbn2  0     v=0.6+0.5*(v(outp2)-v(outn2))
l2p     fbp2  inp2  1e9
l2n     fbn2  inn2  1e9
cx2p    inp2  sp    1
cx2n    inn2  sn    1

* outputs held at 0.9 V and 0.3 V, inputs at 0.6 V
vdd3    vdd3  0     {vdd}
ib3     vdd3  ib3   {ibias}
x3      inp3 inn3 outp3 outn3 vcm ib3 en enb vdd3 0 opamp
c3p     outp3 0     2p
c3n     outn3 0     2p
b3p     fbp3  0     v=0.6-0.5*(v(outp3)-v(outn3)-0.6)
b3n     fbn3  0     v=0.6+0.5*(v(outp3)-v(outn3)-0.6)
l3p     fbp3  inp3  1e9
l3n     fbn3  inn3  1e9
cx3p    inp3  sp    1
cx3n    inn3  sn    1

* power-down, reference current off
vdd4    vdd4  0     {vdd}
ib4     vdd4  ib4   0
x4      ref ref outp4 outn4 vcm ib4 0 vdd4 vdd4 0 opamp
c4p     outp4 0     2p
c4n     outn4 0     2p
r4p     outp4 ref   2k
r4n     outn4 ref   2k

.control
* idle and power-down currents from a transient
let t_stop = 4e-6
tran 10n $&t_stop

* a stopped run prints no figure
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end
let idd_ma = -999
let idd_pd_ua = -999
let outcm_mv = -999
meas tran idd_run avg i(vdd1) from=3u to=4u
meas tran idd_off avg i(vdd4) from=3u to=4u
meas tran vop avg v(outp1) from=3u to=4u
meas tran von avg v(outn1) from=3u to=4u
meas tran vsp3 avg v(outp3) from=3u to=4u
meas tran vsn3 avg v(outn3) from=3u to=4u
let idd_ma = -1e3*idd_run
let idd_pd_ua = -1e6*idd_off
let outcm_mv = 1e3*(vop+von)/2
let swing_p_v = vsp3
let swing_n_v = vsn3
echo "swing_p_v = $&swing_p_v"
echo "swing_n_v = $&swing_n_v"
echo "outcm_mv = $&outcm_mv"
echo "idd_ma = $&idd_ma"
echo "idd_pd_ua = $&idd_pd_ua"
if outcm_mv < -900 | idd_ma < -900 | idd_pd_ua < -900
  echo "error: transient measurement failed"
  quit 1
end

* open-loop response
ac dec 40 1 2e9
let a0_db = -999
let a0r_db = -999
let a0_swing_db = -999
let gbw_mhz = -999
let pm_deg = -999
let ugf_cap_mhz = -999
let pm_cap_deg = -999
let gc = db(v(outp1)-v(outn1))
let gr = db(v(outp2)-v(outn2))
let gs = db(v(outp3)-v(outn3))
let pc = 180*cph(v(outp1)-v(outn1))/pi
let pr = 180*cph(v(outp2)-v(outn2))/pi
meas ac a0_db find gc at=10
meas ac a0r_db find gr at=10
meas ac a0_swing_db find gs at=10
meas ac ugf when gr=0
meas ac phase find pr when gr=0
meas ac ugfc when gc=0
meas ac phasec find pc when gc=0
let gbw_mhz = ugf/1e6
let pm_deg = 180+phase
let ugf_cap_mhz = ugfc/1e6
let pm_cap_deg = 180+phasec

echo "a0_db = $&a0_db"
echo "a0r_db = $&a0r_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
echo "ugf_cap_mhz = $&ugf_cap_mhz"
echo "pm_cap_deg = $&pm_cap_deg"
echo "a0_swing_db = $&a0_swing_db"

* a failed measurement leaves its -999 and fails the run
if a0_db < -900 | a0r_db < -900 | a0_swing_db < -900 | gbw_mhz < -900 | pm_deg < -900
  echo "error: open-loop measurement failed"
  quit 1
end
if ugf_cap_mhz < -900 | pm_cap_deg < -900
  echo "error: open-loop measurement failed"
  quit 1
end
quit 0
.endc
.end
