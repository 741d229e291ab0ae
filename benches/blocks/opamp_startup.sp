** opamp_startup.sp : op-amp start-up from the dead state and a supply ramp
** -------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/opamp.spice
.global sub!

* LPF1 and the servo integrator biases
.param vdd=1.2 ires=20u iint=10u
.temp 27
.option seed=1
.option num_threads=1 method=gear reltol=1e-4

* Without rshunt the operating point at ss_cold fails on the nodes that float
* in power-down, and the transient operating point that ngspice falls back to
* drops the .ic values, so the dead state is never set.
.option rshunt=1e12

* Each op-amp has its own supply, so i(vdd_CASE_STAGE) is its current alone,
* and its own resistor to the common-mode reference, because a shared vcm node
* carried one op-amp's common-mode swing into the other's CMFB. The bias
* currents come through PMOS mirrors on a copy of the case's supply, so they
* can never pull a pin above that supply.
vsub          sub!          0             0

* ---------------------------------------------------------------- dead state
* en rises at 100 ns. The outputs start at ground and gatep, gaten and vcmfb
* at the supply, the second stable state. The outputs are undriven while en is
* low, so the resistive stage's drift toward its source common mode (0.54 V at
* tt by 100 ns) and only the integrator's stay near ground.
vdd_dead_res  vdd_dead_res  0             {vdd}
vdd_dead_int  vdd_dead_int  0             {vdd}
vbias_dead    vbias_dead    0             {vdd}
ven_dead      en_dead       0             pwl(0 0 100n 0 102n {vdd})
venb_dead     enb_dead      0             pwl(0 {vdd} 100n {vdd} 102n 0)
vcm_dead      cm_dead       0             0.6
rcm_dead_res  cm_dead       vcm_dead_res  100k
rcm_dead_int  cm_dead       vcm_dead_int  100k

iref_dead_res nref_dead_res 0             {ires}
xmd_res_r     nref_dead_res nref_dead_res vbias_dead  vbias_dead  sg13_lv_pmos w=16u l=2u ng=2 m=1
xmd_res_o     ib_dead_res   nref_dead_res vbias_dead  vbias_dead  sg13_lv_pmos w=16u l=2u ng=2 m=1
iref_dead_int nref_dead_int 0             {iint}
xmd_int_r     nref_dead_int nref_dead_int vbias_dead  vbias_dead  sg13_lv_pmos w=8u l=2u ng=1 m=1
xmd_int_o     ib_dead_int   nref_dead_int vbias_dead  vbias_dead  sg13_lv_pmos w=8u l=2u ng=1 m=1

* resistive stage, 20 uA
xdead_res     inp_dead_res inn_dead_res outp_dead_res outn_dead_res vcm_dead_res ib_dead_res en_dead enb_dead vdd_dead_res 0 opamp
rd_res_ip     cm_dead       inp_dead_res  5k
rd_res_in     cm_dead       inn_dead_res  5k
rd_res_fp     outn_dead_res inp_dead_res  5k
rd_res_fn     outp_dead_res inn_dead_res  5k
cd_res_p      outp_dead_res 0             1p
cd_res_n      outn_dead_res 0             1p

* integrator, 10 uA
xdead_int     inp_dead_int inn_dead_int outp_dead_int outn_dead_int vcm_dead_int ib_dead_int en_dead enb_dead vdd_dead_int 0 opamp
rd_int_ip     cm_dead       inp_dead_int  100k
rd_int_in     cm_dead       inn_dead_int  100k
cd_int_fp     outn_dead_int inp_dead_int  40p
cd_int_fn     outp_dead_int inn_dead_int  40p
cd_int_p      outp_dead_int 0             1p
cd_int_n      outn_dead_int 0             1p

.ic v(outp_dead_res)=0 v(outn_dead_res)=0 v(xdead_res.gatep)={vdd} v(xdead_res.gaten)={vdd} v(xdead_res.vcmfb)={vdd}
.ic v(outp_dead_int)=0 v(outn_dead_int)=0 v(xdead_int.gatep)={vdd} v(xdead_int.gaten)={vdd} v(xdead_int.vcmfb)={vdd}

* ---------------------------------------------------------------- supply ramp
* Supply, enable, references and common mode rise together from zero in 10 us,
* as they would on one supply.
vdd_ramp_res  vdd_ramp_res  0             pwl(0 0 10u {vdd})
vdd_ramp_int  vdd_ramp_int  0             pwl(0 0 10u {vdd})
vbias_ramp    vbias_ramp    0             pwl(0 0 10u {vdd})
ven_ramp      en_ramp       0             pwl(0 0 10u {vdd})
venb_ramp     enb_ramp      0             0
vcm_ramp      cm_ramp       0             pwl(0 0 10u 0.6)
rcm_ramp_res  cm_ramp       vcm_ramp_res  100k
rcm_ramp_int  cm_ramp       vcm_ramp_int  100k

iref_ramp_res nref_ramp_res 0             pwl(0 0 10u {ires})
xmr_res_r     nref_ramp_res nref_ramp_res vbias_ramp  vbias_ramp  sg13_lv_pmos w=16u l=2u ng=2 m=1
xmr_res_o     ib_ramp_res   nref_ramp_res vbias_ramp  vbias_ramp  sg13_lv_pmos w=16u l=2u ng=2 m=1
iref_ramp_int nref_ramp_int 0             pwl(0 0 10u {iint})
xmr_int_r     nref_ramp_int nref_ramp_int vbias_ramp  vbias_ramp  sg13_lv_pmos w=8u l=2u ng=1 m=1
xmr_int_o     ib_ramp_int   nref_ramp_int vbias_ramp  vbias_ramp  sg13_lv_pmos w=8u l=2u ng=1 m=1

* resistive stage, 20 uA
xramp_res     inp_ramp_res inn_ramp_res outp_ramp_res outn_ramp_res vcm_ramp_res ib_ramp_res en_ramp enb_ramp vdd_ramp_res 0 opamp
rr_res_ip     cm_ramp       inp_ramp_res  5k
rr_res_in     cm_ramp       inn_ramp_res  5k
rr_res_fp     outn_ramp_res inp_ramp_res  5k
rr_res_fn     outp_ramp_res inn_ramp_res  5k
cr_res_p      outp_ramp_res 0             1p
cr_res_n      outn_ramp_res 0             1p

* integrator, 10 uA
xramp_int     inp_ramp_int inn_ramp_int outp_ramp_int outn_ramp_int vcm_ramp_int ib_ramp_int en_ramp enb_ramp vdd_ramp_int 0 opamp
rr_int_ip     cm_ramp       inp_ramp_int  100k
rr_int_in     cm_ramp       inn_ramp_int  100k
cr_int_fp     outn_ramp_int inp_ramp_int  40p
cr_int_fn     outp_ramp_int inn_ramp_int  40p
cr_int_p      outp_ramp_int 0             1p
cr_int_n      outn_ramp_int 0             1p

* ---------------------------------------------------------------- power-down release
* The operating point is taken in power-down, en and enb are released at 1 us.
vdd_pd_res    vdd_pd_res    0             {vdd}
vdd_pd_int    vdd_pd_int    0             {vdd}
vbias_pd      vbias_pd      0             {vdd}
ven_pd        en_pd         0             pwl(0 0 1u 0 1.002u {vdd})
venb_pd       enb_pd        0             pwl(0 {vdd} 1u {vdd} 1.002u 0)
vcm_pd        cm_pd         0             0.6
rcm_pd_res    cm_pd         vcm_pd_res    100k
rcm_pd_int    cm_pd         vcm_pd_int    100k

iref_pd_res   nref_pd_res   0             {ires}
xmp_res_r     nref_pd_res   nref_pd_res   vbias_pd    vbias_pd    sg13_lv_pmos w=16u l=2u ng=2 m=1
xmp_res_o     ib_pd_res     nref_pd_res   vbias_pd    vbias_pd    sg13_lv_pmos w=16u l=2u ng=2 m=1
iref_pd_int   nref_pd_int   0             {iint}
xmp_int_r     nref_pd_int   nref_pd_int   vbias_pd    vbias_pd    sg13_lv_pmos w=8u l=2u ng=1 m=1
xmp_int_o     ib_pd_int     nref_pd_int   vbias_pd    vbias_pd    sg13_lv_pmos w=8u l=2u ng=1 m=1

* resistive stage, 20 uA
xpd_res       inp_pd_res inn_pd_res outp_pd_res outn_pd_res vcm_pd_res ib_pd_res en_pd enb_pd vdd_pd_res 0 opamp
rp_res_ip     cm_pd         inp_pd_res    5k
rp_res_in     cm_pd         inn_pd_res    5k
rp_res_fp     outn_pd_res   inp_pd_res    5k
rp_res_fn     outp_pd_res   inn_pd_res    5k
cp_res_p      outp_pd_res   0             1p
cp_res_n      outn_pd_res   0             1p

* integrator, 10 uA
xpd_int       inp_pd_int inn_pd_int outp_pd_int outn_pd_int vcm_pd_int ib_pd_int en_pd enb_pd vdd_pd_int 0 opamp
rp_int_ip     cm_pd         inp_pd_int    100k
rp_int_in     cm_pd         inn_pd_int    100k
cp_int_fp     outn_pd_int   inp_pd_int    40p
cp_int_fn     outp_pd_int   inn_pd_int    40p
cp_int_p      outp_pd_int   0             1p
cp_int_n      outn_pd_int   0             1p

.control
save outp_dead_res outn_dead_res outp_dead_int outn_dead_int
save outp_ramp_res outn_ramp_res outp_ramp_int outn_ramp_int
save outp_pd_res outn_pd_res outp_pd_int outn_pd_int
save i(vdd_pd_res) i(vdd_pd_int)
save inp_dead_res inp_dead_int inp_ramp_res inp_ramp_int inp_pd_res inp_pd_int
foreach case dead ramp pd
  foreach stage res int
    save x{$case}_{$stage}.gatep x{$case}_{$stage}.gaten x{$case}_{$stage}.vcmfb
    save x{$case}_{$stage}.okcm x{$case}_{$stage}.lowcm x{$case}_{$stage}.tail
  end
end
let t_stop = 30e-6
tran 10n $&t_stop

* a stopped run prints no figure
let t_last = time[length(time) - 1]
if t_last < t_stop - 1e-12
  echo "error: the transient stopped at $&t_last s"
  quit 1
end

* ---------------------------------------------------------------- settling
* Final values are the mean over the last microsecond, and cm_dev is the
* largest distance of the common mode from 0.6 V there. The settle time is the
* last time that the common mode lies more than 10 mV from its final value,
* counted from en rising, or from the start of the supply ramp.
let t_final = t_stop - 1e-6
let t_event_dead = 100e-9
let t_event_ramp = 0
let t_event_pd = 1e-6
let failed = 0
foreach case dead ramp pd
  foreach stage res int
    let t_event = t_event_{$case}
    let cm = (v(outp_{$case}_{$stage}) + v(outn_{$case}_{$stage})) / 2
    let dm = v(outp_{$case}_{$stage}) - v(outn_{$case}_{$stage})
    let m_cm = -999
    let m_dm = -999
    let m_err = -999
    let m_cross = -999
    meas tran m_cm avg cm from=$&t_final to=$&t_stop
    meas tran m_dm avg dm from=$&t_final to=$&t_stop
    let err = abs(cm - m_cm)
    meas tran m_err max err from=$&t_event to=$&t_stop
    let settle_us = -999
    if m_err < 10e-3 & m_err > -900
      let settle_us = 0
    end

    * a common mode that never leaves the band has no crossing to find
    if m_err >= 10e-3
      meas tran m_cross when err=10e-3 cross=last
      if m_cross > -900
        let settle_us = 1e6 * (m_cross - t_event)
      end
    end
    let dev = abs(cm - 0.6)
    let m_dev = -999
    meas tran m_dev max dev from=$&t_final to=$&t_stop
    let cm_mv = 1e3 * m_cm
    let dm_mv = 1e3 * m_dm
    let cm_dev_mv = 1e3 * m_dev
    echo "{$case}_{$stage}_settle_us = $&settle_us"
    echo "{$case}_{$stage}_cm_mv = $&cm_mv"
    echo "{$case}_{$stage}_cm_dev_mv = $&cm_dev_mv"
    echo "{$case}_{$stage}_dm_mv = $&dm_mv"
    if m_cm < -900 | m_dm < -900 | m_dev < -900 | settle_us < -900
      let failed = 1
    end

    * node voltages at the end
    foreach node gatep gaten vcmfb okcm lowcm tail
      let m_node = -999
      meas tran m_node avg v(x{$case}_{$stage}.{$node}) from=$&t_final to=$&t_stop
      echo "{$case}_{$stage}_{$node}_v = $&m_node"
    end
    let m_node = -999
    meas tran m_node avg v(inp_{$case}_{$stage}) from=$&t_final to=$&t_stop
    echo "{$case}_{$stage}_inp_v = $&m_node"
  end
end

* ---------------------------------------------------------------- release peaks
foreach stage res int
  let cm = (v(outp_pd_{$stage}) + v(outn_pd_{$stage})) / 2
  let idd = -i(vdd_pd_{$stage})
  let m_cm_peak = -999
  let m_idd_peak = -999
  meas tran m_cm_peak max cm from=$&t_event_pd to=$&t_stop
  meas tran m_idd_peak max idd from=$&t_event_pd to=$&t_stop
  let cm_peak_mv = 1e3 * m_cm_peak
  let idd_peak_ma = 1e3 * m_idd_peak
  echo "pd_{$stage}_cm_peak_mv = $&cm_peak_mv"
  echo "pd_{$stage}_idd_peak_ma = $&idd_peak_ma"
  if m_cm_peak < -900 | m_idd_peak < -900
    let failed = 1
  end
end

* a failed measurement leaves its -999 and fails the run
if failed > 0
  echo "error: start-up measurement failed"
  quit 1
end
quit 0
.endc
.end
