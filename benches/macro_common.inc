* ----------------------------------------------------------------------------
* macro_common.inc : whole-macro testbench sources and start values
* ----------------------------------------------------------------------------
* pd falls at 0.5 us with a 100 ps edge, the 16 MHz clock runs throughout and
* the reference current starts with the release. vpds and irefs can hold pd
* low and the reference on for an operating point, and the including deck
* sets both to 0 before its transient. The front end places the macro as xdut
* and then its load, because the order of the cards sets the node numbering
* and with it the rounding of every result.

.include $ROOT/spice/values.spice
.include $ROOT/spice/lpf1.spice
.include $ROOT/spice/pga1.spice
.include $ROOT/spice/lpf2.spice
.include $ROOT/spice/pga2.spice
.include $ROOT/spice/servo.spice
.include $ROOT/spice/core.spice
.global sub!
.param t_release = 0.5u
.param tone_peak = 0

* supplies, reference and power-down; each front end adds its clock
vdd   vdd  0 {vdd}
vsub  sub! 0 0
iref  vdd  iref pwl(0 0 {t_release} 0 {t_release + 10n} 10u)
irefs vdd  iref dc 0
vpd   pd   pdx  pwl(0 {vdd} {t_release} {vdd} {t_release + 100p} 0)
vpds  pdx  0    dc 0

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

* source, 500 ohm differential at 0.6 V, tone of tone_peak each side
vcms cms  0 0.6
vinp sp   cms dc 0 ac 0.5     sin(0 {tone_peak} 150k 0 0 0)
vinn sn   cms dc 0 ac 0.5 180 sin(0 {-tone_peak} 150k 0 0 0)
rsp  sp   inp 250
rsn  sn   inn 250

* every op-amp node starts at 0.6 V: the op-amp has a second DC state with
* its outputs low and its input pair starved, which a zero start can find
.nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.xcore.o1p)=0.6 v(xdut.xcore.o1n)=0.6
+ v(xdut.xcore.o2p)=0.6 v(xdut.xcore.o2n)=0.6 v(xdut.xcore.o3p)=0.6
+ v(xdut.xcore.o3n)=0.6 v(xdut.xcore.xp)=0.6 v(xdut.xcore.xn)=0.6
+ v(xdut.xcore.vcm)=0.6 v(xdut.xcore.xlpf1.ap)=0.6 v(xdut.xcore.xlpf1.an)=0.6
+ v(xdut.xcore.xpga1.ap)=0.6 v(xdut.xcore.xpga1.an)=0.6
+ v(xdut.xcore.xlpf2.ap)=0.6 v(xdut.xcore.xlpf2.an)=0.6
+ v(xdut.xcore.xpga2.ap)=0.6 v(xdut.xcore.xpga2.an)=0.6
+ v(xdut.xcore.xservo.gp)=0.6 v(xdut.xcore.xservo.gn)=0.6
+ v(xdut.xcore.xservo.op)=0.6 v(xdut.xcore.xservo.on)=0.6

* awake and narrow, for an operating point taken with pd held low
.nodeset v(xdut.en_q)={vdd} v(xdut.wide_q)=0
