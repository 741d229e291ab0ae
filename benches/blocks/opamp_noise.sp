** opamp_noise.sp : op-amp input-referred differential noise at 500 kHz
** --------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/opamp.spice
.global sub!

.param vdd=1.2 ibias=20u
.temp 27
.option num_threads=1 method=gear reltol=1e-4

* supplies and references
vsub    sub!  0     0
vdd     vdd   0     {vdd}
vref    ref   0     0.6
rcm     ref   vcm   100k noisy=0
ven     en    0     {vdd}
venb    enb   0     0
ib      vdd   ibias {ibias}

* open loop, differential DC feedback only, 2 pF and 2 kohm per side
x1      inp inn outp outn vcm ibias en enb vdd 0 opamp
cp      outp  0     2p
cn      outn  0     2p
rp      outp  ref   2k noisy=0
rn      outn  ref   2k noisy=0
bp      fbp   0     v=0.6-0.5*(v(outp)-v(outn))
bn      fbn   0     v=0.6+0.5*(v(outp)-v(outn))
lp      fbp   inp   1e9
ln      fbn   inn   1e9
cxp     inp   sig   1
cxn     inn   ref   1
vin     sig   ref   dc 0 ac 1

.control
noise v(outp,outn) vin lin 1 500k 500k 1
setplot noise1
let vn_nv = -999
let vn_nv = 1e9*inoise_spectrum
let gain = onoise_spectrum/inoise_spectrum

* main contributors, input-referred in nV/rtHz
let m1_nv  = 1e9*onoise_n.x1.xm1.nsg13_lv_nmos/gain
let m5_nv  = 1e9*onoise_n.x1.xm5.nsg13_lv_pmos/gain
let m7_nv  = 1e9*onoise_n.x1.xm7.nsg13_lv_pmos/gain
let r1_nv  = 1e9*onoise_n.x1.xr1.nr1/gain
let m3_nv  = 1e9*onoise_n.x1.xm3.nsg13_lv_nmos/gain
let m18_nv = 1e9*onoise_n.x1.xm18.nsg13_lv_pmos/gain
let m1_flicker_nv = 1e9*onoise_n.x1.xm1.nsg13_lv_nmos_flicker/gain
echo "vn_nv = $&vn_nv"
echo "vn_m1_nv = $&m1_nv"
echo "vn_m1_flicker_nv = $&m1_flicker_nv"
echo "vn_m5_nv = $&m5_nv"
echo "vn_m7_nv = $&m7_nv"
echo "vn_r1_nv = $&r1_nv"
echo "vn_m3_nv = $&m3_nv"
echo "vn_m18_nv = $&m18_nv"
if vn_nv < 0
  echo "error: noise measurement failed"
  quit 1
end
quit 0
.endc
.end
