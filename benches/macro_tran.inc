* ----------------------------------------------------------------------------
* macro_tran.inc : whole-macro testbench front end, wake-up from power-down
* ----------------------------------------------------------------------------
* pd falls at 0.5 us with a 100 ps edge, the 16 MHz clock runs throughout and
* the reference current starts with the release. For the tuning search the
* operating point is taken with pd low, the reference on and the sequencer's
* outputs steered awake and narrow, which is checked before the search.
* The including deck restores vpds and irefs to 0 before its transient.

.include $ROOT/spice/values.spice
.include $ROOT/spice/lpf1.spice
.include $ROOT/spice/pga1.spice
.include $ROOT/spice/lpf2.spice
.include $ROOT/spice/pga2.spice
.include $ROOT/spice/servo.spice
.include $ROOT/spice/core.spice
.include $ROOT/build/sequencer.spice
.include $ROOT/spice/sunlath.spice
.global sub!
.param t_release = 0.5u
.param tone_peak = 0

* supplies, reference, power-down and clock
vdd   vdd  0 {vdd}
vsub  sub! 0 0
iref  vdd  iref pwl(0 0 {t_release} 0 {t_release + 10n} 10u)
irefs vdd  iref dc 0
vpd   pd   pdx  pwl(0 {vdd} {t_release} {vdd} {t_release + 100p} 0)
vpds  pdx  0    dc 0
vclk  clk  0    pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)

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

* macro and its load
xdut inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ t0 t1 t2 t3 t4 iref pd clk vdd 0 sunlath
clp  outp 0 1p
cln  outn 0 1p

* awake and narrow for macro_awake.ctl's operating point
.nodeset v(xdut.en_q)={vdd} v(xdut.wide_q)=0
