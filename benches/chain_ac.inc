* ----------------------------------------------------------------------------
* chain_ac.inc : core testbench front end with the servo held narrow
* ----------------------------------------------------------------------------
* 500 ohm differential source at 0.6 V common mode, 1 pF per output side.
* servo_wide is driven low here, since a counter's operating point is
* arbitrary and wide mode cuts 100 kHz by several dB at maximum gain.
* The source resistors are noiseless so that .noise refers the chain alone.
* Gains are taken against the source's open-circuit voltage, v(sp) - v(sn).

.include $ROOT/spice/values.spice
.include $ROOT/spice/lpf1.spice
.include $ROOT/spice/pga1.spice
.include $ROOT/spice/lpf2.spice
.include $ROOT/spice/pga2.spice
.include $ROOT/spice/servo.spice
.include $ROOT/spice/core.spice
.global sub!

* supplies and reference
vdd  vdd  0 {vdd}
vsub sub! 0 0
iref vdd  iref 10u
ven  en   0 {vdd}
vwd  wide 0 0

* codes, set by the control sections
vt0  t0   0 0
vt1  t1   0 0
vt2  t2   0 0
vt3  t3   0 0
vt4  t4   0 0
vg10 g1_0 0 0
vg11 g1_1 0 0
vg12 g1_2 0 0
vg20 g2_0 0 0
vg21 g2_1 0 0
vg22 g2_2 0 0
vg23 g2_3 0 0

* source, two tones of tone_peak each side for the iip3 bench
.param tone_peak = 0
vcms  cms  0   0.6
vinp  sp   mp  dc 0 ac 0.5     sin(0 {tone_peak} 3meg)
vinp2 mp   cms dc 0            sin(0 {tone_peak} 5.5meg)
vinn  sn   mn  dc 0 ac 0.5 180 sin(0 {-tone_peak} 3meg)
vinn2 mn   cms dc 0            sin(0 {-tone_peak} 5.5meg)
rsp  sp   inp 250 noisy=0
rsn  sn   inn 250 noisy=0

* macro core and its load
xdut inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ t0 t1 t2 t3 t4 iref en wide vdd 0 core
clp  outp 0 1p
cln  outn 0 1p

* every op-amp node starts near its 0.6 V common mode, which shortens the
* operating point search of the whole chain
.nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.o1p)=0.6 v(xdut.o1n)=0.6
+ v(xdut.o2p)=0.6 v(xdut.o2n)=0.6 v(xdut.o3p)=0.6 v(xdut.o3n)=0.6
+ v(xdut.xp)=0.6 v(xdut.xn)=0.6 v(xdut.vcm)=0.6 v(xdut.xlpf1.ap)=0.6
+ v(xdut.xlpf1.an)=0.6 v(xdut.xpga1.ap)=0.6 v(xdut.xpga1.an)=0.6
+ v(xdut.xlpf2.ap)=0.6 v(xdut.xlpf2.an)=0.6 v(xdut.xpga2.ap)=0.6
+ v(xdut.xpga2.an)=0.6 v(xdut.xservo.gp)=0.6 v(xdut.xservo.gn)=0.6
+ v(xdut.xservo.op)=0.6 v(xdut.xservo.on)=0.6

* every op-amp's restart guard starts off (lowcm low), as it is once the
* chain is awake. In a signoff sim run of the gain testbench at ss_cold,
* 2026-12-24, 7 of its operating points (the search's at code 0 and six code
* pairs) failed both gmin stepping methods and fell back to source stepping
* and the transient operating point. That deck cut to those six pairs, run
* with ngspice beside a copy with these nodesets, took 517 s against 303 s;
* the copy had no fallback, the same tuning code and the same gains to 6
* digits
.nodeset v(xdut.xlpf1.xamp.lowcm)=0 v(xdut.xpga1.xamp.lowcm)=0
+ v(xdut.xlpf2.xamp.lowcm)=0 v(xdut.xpga2.xamp.lowcm)=0
+ v(xdut.xservo.xamp.lowcm)=0
