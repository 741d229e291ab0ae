** opamp_bias.sp : op-amp output common mode and input-pair headroom
** ------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/opamp.spice
.global sub!

.param vdd=1.2
.temp 27
.option num_threads=1 method=gear reltol=1e-4

* Supply, enable and bias currents ramp up together from zero, so the run also
* starts each copy from its dead state instead of from a chosen operating point.
vsub    sub!  0     0
vsup    vdd   0     pwl(0 0 2u {vdd})
ven     en    0     pwl(0 0 2u {vdd})
venb    enb   0     0
vref    ref   0     0.6
rcm     ref   vcm   100k

* servo, 2.5 uA
ib1     vdd   ib1   pwl(0 0 2u 2.5u)
x1      inp1 inn1 outp1 outn1 vcm ib1 en enb vdd 0 opamp
r1ip    ref   inp1  20k
r1in    ref   inn1  20k
r1fp    outn1 inp1  20k
r1fn    outp1 inn1  20k
c1p     outp1 0     2p
c1n     outn1 0     2p

* PGA1, LPF2 and PGA2, 10 uA
ib2     vdd   ib2   pwl(0 0 2u 10u)
x2      inp2 inn2 outp2 outn2 vcm ib2 en enb vdd 0 opamp
r2ip    ref   inp2  20k
r2in    ref   inn2  20k
r2fp    outn2 inp2  20k
r2fn    outp2 inn2  20k
c2p     outp2 0     2p
c2n     outn2 0     2p

* LPF1, 20 uA
ib3     vdd   ib3   pwl(0 0 2u 20u)
x3      inp3 inn3 outp3 outn3 vcm ib3 en enb vdd 0 opamp
r3ip    ref   inp3  20k
r3in    ref   inn3  20k
r3fp    outn3 inp3  20k
r3fn    outp3 inn3  20k
c3p     outp3 0     2p
c3n     outn3 0     2p

.control
save outp1 outn1 outp2 outn2 outp3 outn3
save @n.x1.xm1.nsg13_lv_nmos[vds] @n.x1.xm1.nsg13_lv_nmos[vdss]
save @n.x2.xm1.nsg13_lv_nmos[vds] @n.x2.xm1.nsg13_lv_nmos[vdss]
save @n.x3.xm1.nsg13_lv_nmos[vds] @n.x3.xm1.nsg13_lv_nmos[vdss]
let t_stop = 8e-6
tran 10n $&t_stop

* a stopped run prints no figure
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end

* values over the last microsecond
let outcm_2u5_mv = -999
let outcm_10u_mv = -999
let outcm_20u_mv = -999
let vds_margin_2u5_mv = -999
let vds_margin_10u_mv = -999
let vds_margin_20u_mv = -999
let cm1 = (v(outp1)+v(outn1))/2
let cm2 = (v(outp2)+v(outn2))/2
let cm3 = (v(outp3)+v(outn3))/2
let hr1 = @n.x1.xm1.nsg13_lv_nmos[vds]-@n.x1.xm1.nsg13_lv_nmos[vdss]
let hr2 = @n.x2.xm1.nsg13_lv_nmos[vds]-@n.x2.xm1.nsg13_lv_nmos[vdss]
let hr3 = @n.x3.xm1.nsg13_lv_nmos[vds]-@n.x3.xm1.nsg13_lv_nmos[vdss]
meas tran m_cm1 avg cm1 from=7u to=8u
meas tran m_cm2 avg cm2 from=7u to=8u
meas tran m_cm3 avg cm3 from=7u to=8u
meas tran m_hr1 avg hr1 from=7u to=8u
meas tran m_hr2 avg hr2 from=7u to=8u
meas tran m_hr3 avg hr3 from=7u to=8u
let outcm_2u5_mv = 1e3*m_cm1
let outcm_10u_mv = 1e3*m_cm2
let outcm_20u_mv = 1e3*m_cm3
let vds_margin_2u5_mv = 1e3*m_hr1
let vds_margin_10u_mv = 1e3*m_hr2
let vds_margin_20u_mv = 1e3*m_hr3
echo "outcm_2u5_mv = $&outcm_2u5_mv"
echo "outcm_10u_mv = $&outcm_10u_mv"
echo "outcm_20u_mv = $&outcm_20u_mv"
echo "vds_margin_2u5_mv = $&vds_margin_2u5_mv"
echo "vds_margin_10u_mv = $&vds_margin_10u_mv"
echo "vds_margin_20u_mv = $&vds_margin_20u_mv"

* a failed measurement leaves its -999 and fails the run
if outcm_2u5_mv < -900 | outcm_10u_mv < -900 | outcm_20u_mv < -900
  echo "error: common-mode measurement failed"
  quit 1
end
if vds_margin_2u5_mv < -900 | vds_margin_10u_mv < -900 | vds_margin_20u_mv < -900
  echo "error: headroom measurement failed"
  quit 1
end
quit 0
.endc
.end
