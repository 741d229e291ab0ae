* ----------------------------------------------------------------------------
* macro_common.inc : whole-macro testbench sources
* ----------------------------------------------------------------------------
* pd falls at 0.5 us and the reference current starts with the release. The
* run starts from power-down, as the chip does. pd comes through 1 kohm onto
* 20 fF of pin load, so its edge at the macro's pin is real, and each deck
* adds its own clock. The front end places the macro as xdut and then its
* load, because the order of the cards sets the node numbering and with it
* the rounding of every result.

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

* supply
vdd   vdd  0 {vdd}
vsub  sub! 0 0

* reference, 10 uA through a PMOS mirror
* The mirror has its own copy of the supply, so i(vdd) is the macro's alone.
vddr  vddr 0 {vdd}
iref0 nref 0 pwl(0 0 {t_release} 0 {t_release + 10n} 10u)
xmrd  nref nref vddr vddr sg13_lv_pmos w=8u l=2u ng=1 m=1
xmro  iref nref vddr vddr sg13_lv_pmos w=8u l=2u ng=1 m=1

* power-down, 2 ns fall through the source resistance; each deck adds its clock
vpd   pds  0    pwl(0 {vdd} {t_release} {vdd} {t_release + 2n} 0)
rpd   pds  pd   1k
cpd   pd   0    20f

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
