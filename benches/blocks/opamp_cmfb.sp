** opamp_cmfb.sp : op-amp common-mode feedback loop gain and phase margin
** ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/opamp.spice
.global sub!

.param vdd=1.2 ibias=10u
.temp 27
.option num_threads=1 method=gear reltol=1e-4

* The CMFB loop has no pin inside it, so it is measured with two identical
* copies. Copy 1 is driven at vcm and copy 2 by equal currents into both
* outputs. Together they give the sense pair's response to each of its gates,
* which removes the pair's own common-mode gain from the loop gain.

* supplies and references
vsub    sub!  0     0
vdd     vdd   0     {vdd}
vref    ref   0     0.6
ven     en    0     {vdd}
venb    enb   0     0
vinj    cmsrc 0     dc 0.6 ac 1
rcm1    cmsrc vcm1  100k
rcm2    ref   vcm2  100k

* copy 1, reference driven
ib1     vdd   ib1   {ibias}
x1      inp1 inn1 outp1 outn1 vcm1 ib1 en enb vdd 0 opamp
c1p     outp1 0     2p
c1n     outn1 0     2p
r1p     outp1 ref   2k
r1n     outn1 ref   2k
b1p     fbp1  0     v=0.6-0.5*(v(outp1)-v(outn1))
b1n     fbn1  0     v=0.6+0.5*(v(outp1)-v(outn1))
l1p     fbp1  inp1  1e9
l1n     fbn1  inn1  1e9
cx1p    inp1  ref   1
cx1n    inn1  ref   1

* copy 2, output current driven
ib2     vdd   ib2   {ibias}
x2      inp2 inn2 outp2 outn2 vcm2 ib2 en enb vdd 0 opamp
c2p     outp2 0     2p
c2n     outn2 0     2p
r2p     outp2 ref   2k
r2n     outn2 ref   2k
b2p     fbp2  0     v=0.6-0.5*(v(outp2)-v(outn2))
b2n     fbn2  0     v=0.6+0.5*(v(outp2)-v(outn2))
l2p     fbp2  inp2  1e9
l2n     fbn2  inn2  1e9
cx2p    inp2  ref   1
cx2n    inn2  ref   1
iinjp   0     outp2 dc 0 ac 1u
iinjn   0     outn2 dc 0 ac 1u

.control
ac dec 40 1 2e9

* sense gate voltage, reference voltage and sense pair current of each copy
let s1 = v(x1.vcms)
let c1 = v(vcm1)
let i1 = v(x1.cmsp)-v(x1.cmtail)
let s2 = v(x2.vcms)
let c2 = v(vcm2)
let i2 = v(x2.cmsp)-v(x2.cmtail)

* ratio of the pair's gains from the reference and the sense gates
let ratio = (s1*i2-s2*i1)/(i1*c2-i2*c1)
let hb = s1/c1
let loop = -hb/(ratio+hb)
let gl = db(loop)
let pl = 180*cph(loop)/pi

let t0_cm_db = -999
let ugf_cm_mhz = -999
let pm_cm_deg = -999
meas ac t0_cm_db find gl at=10
meas ac ugf when gl=0
meas ac phase find pl when gl=0
let ugf_cm_mhz = ugf/1e6
let pm_cm_deg = 180+phase
echo "t0_cm_db = $&t0_cm_db"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "pm_cm_deg = $&pm_cm_deg"
if t0_cm_db < -900 | ugf_cm_mhz < -900 | pm_cm_deg < -900
  echo "error: CMFB loop measurement failed"
  quit 1
end
quit 0
.endc
.end
