* ----------------------------------------------------------------------------
* lpf2.spice : Butterworth multiple-feedback biquad, second filter
* ----------------------------------------------------------------------------
* Same topology as lpf1 at several times the impedance, since its noise is
* divided by the gain ahead of it. Its gain is 6 dB less LPF1's, and the
* capacitor units that admit a Butterworth section at that gain are written
* below by scripts/write_values.py, with the resistor lengths in values.spice.

.subckt lpf2 inp inn outp outn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4
+ vcm ibias en enb vdd vss

* input, feedback and op-amp resistors
xr1p inp xp   sub! rppd w=1u l={lpf2_r1_l} m=1 b=0
xr1n inn xn   sub! rppd w=1u l={lpf2_r1_l} m=1 b=0
xr2p xp  outn sub! rppd w=1u l={lpf2_r2_l} m=1 b=0
xr2n xn  outp sub! rppd w=1u l={lpf2_r2_l} m=1 b=0
xr3p xp  ap   sub! rppd w=1u l={lpf2_r3_l} m=1 b=0
xr3n xn  an   sub! rppd w=1u l={lpf2_r3_l} m=1 b=0

* capacitor units, written by scripts/write_values.py for G1 = 3.5 dB; do not edit by hand
* C1, 3 units of 5 pF floating, orientation alternated for symmetry
xc1_0  xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_1  xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_2  xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
* C2, 1 unit of 5 pF per side, the quietest set within 8 units at this gain
xc2p_0  outn ap t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc2n_0  outp an t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
* end of the generated capacitor units

* op-amp, 0.4 mA class
xamp ap an outp outn vcm ibias en enb vdd vss opamp

* wire loads
xwxp  xp   vss cparasitic C=20f
xwxn  xn   vss cparasitic C=20f
xwap  ap   vss cparasitic C=20f
xwan  an   vss cparasitic C=20f
xwop  outp vss cparasitic C=40f
xwon  outn vss cparasitic C=40f
.ends lpf2
