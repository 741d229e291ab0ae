* ----------------------------------------------------------------------------
* lpf1.spice : Chebyshev multiple-feedback biquad, first filter
* ----------------------------------------------------------------------------
* R1 to R3 take the root of the section's equations with the smaller R1
* (1.2 kohm on chip, 2.2 and 2.5 kohm), which lowers both the resistors'
* noise and the op-amp's noise gain. C1 is one floating capacitor between xp
* and xn, a quarter of the area of two grounded ones. The servo injects its
* current at xp and xn, the junction of R1, R2 and R3, so that the
* correction takes the signal's own path.

.subckt lpf1 inp inn outp outn xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4
+ vcm ibias en enb vdd vss

* input, feedback and op-amp resistors
xr1p inp xp   sub! rppd w=1u l={lpf1_r1_l} m=1 b=0
xr1n inn xn   sub! rppd w=1u l={lpf1_r1_l} m=1 b=0
xr2p xp  outn sub! rppd w=1u l={lpf1_r2_l} m=1 b=0
xr2n xn  outp sub! rppd w=1u l={lpf1_r2_l} m=1 b=0
xr3p xp  ap   sub! rppd w=1u l={lpf1_r3_l} m=1 b=0
xr3n xn  an   sub! rppd w=1u l={lpf1_r3_l} m=1 b=0

* C1, 21 units of 5 pF floating, orientation alternated for symmetry
xc1_0  xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_1  xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_2  xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_3  xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_4  xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_5  xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_6  xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_7  xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_8  xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_9  xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_10 xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_11 xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_12 xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_13 xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_14 xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_15 xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_16 xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_17 xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_18 xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_19 xn xp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc1_20 xp xn t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank

* C2, 4 units of 5 pF per side, switches on the virtual-ground side
xc2p_0  outn ap t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc2p_1  outn ap t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc2p_2  outn ap t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc2p_3  outn ap t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc2n_0  outp an t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc2n_1  outp an t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc2n_2  outp an t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xc2n_3  outp an t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
* op-amp, 0.8 mA class for the noise of the first stage
xamp ap an outp outn vcm ibias en enb vdd vss opamp

* wire loads
xwxp  xp   vss cparasitic C=60f
xwxn  xn   vss cparasitic C=60f
xwap  ap   vss cparasitic C=20f
xwan  an   vss cparasitic C=20f
xwop  outp vss cparasitic C=40f
xwon  outn vss cparasitic C=40f
.ends lpf1
