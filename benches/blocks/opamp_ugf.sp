** opamp_ugf.sp : op-amp unity-gain frequency and phase margin, PGA2's load
** ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/opamp.spice
.global sub!

.param vdd=1.2 ibias=10u
.option num_threads=1 method=gear reltol=1e-4

* supplies and references, PGA2's share of the bias
vsub    sub!  0     0
vdd     vdd   0     {vdd}
vref    ref   0     0.6
vcmsrc  cmsrc 0     0.6
rcm     cmsrc vcm   100k
ven     en    0     {vdd}
venb    enb   0     0
ib      vdd   ib    {ibias}

* The loop is closed at DC through 1 GH and opened for AC by 1 F.
vsp     sp    ref   dc 0 ac 0.5
vsn     sn    ref   dc 0 ac -0.5
x1      inp inn outp outn vcm ib en enb vdd 0 opamp
bfp     fbp   0     v=0.6-0.5*(v(outp)-v(outn))
bfn     fbn   0     v=0.6+0.5*(v(outp)-v(outn))
lfp     fbp   inp   1e9
lfn     fbn   inn   1e9
cxp     inp   sp    1
cxn     inn   sn    1

* ADC input and PGA2's resistor string at maximum gain, per side
cadcp   outp  0     1p
cadcn   outn  0     1p
rstrp   outp  ref   40k
rstrn   outn  ref   40k

.control
ac dec 40 1 2e9
let ugf_mhz = -999
let pm_deg = -999
let gain = db(v(outp)-v(outn))
let phase = 180*cph(v(outp)-v(outn))/pi
meas ac ugf when gain=0
meas ac phase_ugf find phase when gain=0
let ugf_mhz = ugf/1e6
let pm_deg = 180+phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
if ugf_mhz < -900 | pm_deg < -900
  echo "error: no unity-gain crossing"
  quit 1
end
quit 0
.endc
.end
