** opamp_fit.sp : op-amp gain, noise and linearity against bias current
** ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/opamp.spice
.global sub!

.param vdd=1.2 ibias=10u rin=2k rfb=20k
.temp 27

* The third-order part of the closed-loop output is under 1 uV at the first
* step of the sweep, so the tolerances are far tighter than in the other
* block benches.
.option num_threads=1 method=gear reltol=1e-6 vntol=1e-10 abstol=1e-13

* supplies and references
vsub    sub!  0     0
vref    ref   0     0.6
ven     en    0     {vdd}
venb    enb   0     0

* rppd bar of 100 um, 10 mV across; its resistance at the deck's corner
* scales the chain's resistor noise in the allocation
vbar    bar   ref   0.01
xbar    bar   ref   sub! rppd w=1u l=100u m=1 b=0

* open loop for A0 and noise, loaded as the amplifier below loads its op-amp
vdd1    vdd1  0     {vdd}
ib1     vdd1  ib1   {ibias}
rcm1    ref   vcm1  100k noisy=0
x1      inp1 inn1 outp1 outn1 vcm1 ib1 en enb vdd1 0 opamp
c1p     outp1 0     2p
c1n     outn1 0     2p
r1p     outp1 ref   {rin+rfb} noisy=0
r1n     outn1 ref   {rin+rfb} noisy=0
b1p     fbp1  0     v=0.6-0.5*(v(outp1)-v(outn1))
b1n     fbn1  0     v=0.6+0.5*(v(outp1)-v(outn1))
l1p     fbp1  inp1  1e9
l1n     fbn1  inn1  1e9
cx1p    inp1  sp1   1
cx1n    inn1  ref   1
vsp1    sp1   ref   dc 0 ac 1

* inverting amplifier of gain rfb/rin, driven differentially at DC
vdd2    vdd2  0     {vdd}
ib2     vdd2  ib2   {ibias}
rcm2    ref   vcm2  100k
x2      inp2 inn2 outp2 outn2 vcm2 ib2 en enb vdd2 0 opamp
c2p     outp2 0     2p
c2n     outn2 0     2p
vdiff   diff  0     0
e2p     sp2   ref   diff 0 0.5
e2n     sn2   ref   diff 0 -0.5
ri2p    sp2   inn2  {rin}
rf2p    outp2 inn2  {rfb}
ri2n    sn2   inp2  {rin}
rf2n    outn2 inp2  {rfb}

.control
set table = opamp_fit.txt
echo "ibias_a idd_a gm_s a0 vn_v av iip3_v rbar_ohm" > $table

foreach ib 2.5e-6 5e-6 7.5e-6 10e-6 15e-6 20e-6
  alter ib1 dc = $ib
  alter ib2 dc = $ib

  * supply current of the op-amp with its reference, gm of one input device
  op
  let idd = -999
  let gm = -999
  let rbar = -999
  let idd = -i(vdd1)
  let gm = @n.x1.xm1.nsg13_lv_nmos[gm]
  let rbar = -0.01/i(vbar)
  if idd < 0 | gm < 0 | rbar < 0
    echo "error: operating point failed at ibias = $ib"
    quit 1
  end
  set idd_v = "$&idd"
  set gm_v = "$&gm"
  set rbar_v = "$&rbar"

  * DC gain at 10 Hz
  ac lin 1 10 10
  let a0 = -999
  let a0 = mag(v(outp1)-v(outn1))
  if a0 < 0
    echo "error: open-loop gain failed at ibias = $ib"
    quit 1
  end
  set a0_v = "$&a0"

  * 4 MHz lies above the flicker corner at every bias and below the rise
  * of the second stage's noise at the lowest bias.
  noise v(outp1,outn1) vsp1 lin 1 4meg 4meg
  let vn = -999
  let vn = inoise_spectrum
  if vn < 0
    echo "error: noise failed at ibias = $ib"
    quit 1
  end
  set vn_v = "$&vn"

  * Odd parts of the transfer at 1, 2 and 3 steps give the first, third and
  * fifth order terms, so the fifth does not bias the third.
  dc vdiff -30m 30m 10m
  let av = @rf2p[resistance]/@ri2p[resistance]
  let iip3 = -999
  let y = v(outp2)-v(outn2)
  let step = 10e-3
  if length(y) = 7
    let odd1 = (y[4]-y[2])/2
    let odd2 = (y[5]-y[1])/2
    let odd3 = (y[6]-y[0])/2
    let fifth = (odd3 - 4*odd2 + 5*odd1)/120
    let third = (8*odd2 - 13*odd1 - odd3)/24
    let first = odd1 - third - fifth
    let iip3 = sqrt(4/3*abs(first/third))*step
  end
  if iip3 < 0
    echo "error: closed-loop sweep failed at ibias = $ib"
    quit 1
  end
  set av_v = "$&av"
  set iip3_v = "$&iip3"

  echo "ibias = $ib idd_a = $idd_v gm_s = $gm_v a0 = $a0_v vn_v = $vn_v av = $av_v iip3_v = $iip3_v rbar_ohm = $rbar_v"
  echo "$ib $idd_v $gm_v $a0_v $vn_v $av_v $iip3_v $rbar_v" >> $table
  destroy all
end

quit 0
.endc
.end
