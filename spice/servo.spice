* ----------------------------------------------------------------------------
* servo.spice : offset servo integrator with wide and narrow modes
* ----------------------------------------------------------------------------
* The integrator senses the chain output and returns its current to LPF1 at the
* junction of R1, R2 and R3 (ip, in). Its capacitor is built from capbank units
* on the shared tune code, so its RC tracks the filter's over the corners.
* Rinj is 25 times LPF1's R1, which gives about 24 mV of correction at the
* input for 0.3 V of swing per side.

.subckt servo sp sn ip in wide t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4
+ vcm ibias en enb vdd vss

* integrator resistor, 16 Mohm per side in 20 bars: 2 kHz corner at 46 dB
* At 8 kHz the narrow loop's residual gain at 100 kHz, turned by the filters'
* phase lag, lifted maximum gain by 0.4 dB and pulled its f3db down.
xrsp0  sp    rp0   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp1  rp0   rp1   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp2  rp1   rp2   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp3  rp2   rp3   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp4  rp3   rp4   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp5  rp4   rp5   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp6  rp5   rp6   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp7  rp6   rp7   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp8  rp7   rp8   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp9  rp8   rp9   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp10 rp9   rp10  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp11 rp10  rp11  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp12 rp11  rp12  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp13 rp12  rp13  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp14 rp13  rp14  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp15 rp14  rp15  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp16 rp15  rp16  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp17 rp16  rp17  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp18 rp17  rp18  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsp19 rp18  gp    sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0

xrsn0  sn    rn0   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn1  rn0   rn1   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn2  rn1   rn2   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn3  rn2   rn3   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn4  rn3   rn4   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn5  rn4   rn5   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn6  rn5   rn6   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn7  rn6   rn7   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn8  rn7   rn8   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn9  rn8   rn9   sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn10 rn9   rn10  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn11 rn10  rn11  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn12 rn11  rn12  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn13 rn12  rn13  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn14 rn13  rn14  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn15 rn14  rn15  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn16 rn15  rn16  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn17 rn16  rn17  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn18 rn17  rn18  sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0
xrsn19 rn18  gn    sub! rppd w=0.5u l={servo_rs_l_n} m=1 b=0

* wide mode, a parallel bar for 225 kHz at 46 dB
* The switch is placed at the sense end of the bar, so that most of its charge
* at the mode change goes into the chain output and not into the integrator.
xmwpn sp wide  wp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmwpp sp wideb wp vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
xmwnn sn wide  wn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmwnp sn wideb wn vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
xrwp wp gp sub! rppd w=0.5u l={servo_rw_l_n} m=1 b=0
xrwn wn gn sub! rppd w=0.5u l={servo_rw_l_n} m=1 b=0

* mode inverter, minimum size
xmin wideb wide vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmip wideb wide vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* integrator capacitor, 8 units of 5 pF per side
* The switch side (bot) faces the op-amp outputs. On the 4 Mohm virtual ground
* its junction leakage lifted the input common mode and added output offset.
xcip_0  gp on t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcip_1  gp on t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcip_2  gp on t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcip_3  gp on t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcip_4  gp on t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcip_5  gp on t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcip_6  gp on t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcip_7  gp on t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcin_0  gn op t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcin_1  gn op t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcin_2  gn op t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcin_3  gn op t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcin_4  gn op t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcin_5  gn op t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcin_6  gn op t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
xcin_7  gn op t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 vdd vss capbank
* integrator op-amp, 0.1 mA class
xamp gp gn op on vcm ibias en enb vdd vss opamp

* injection into LPF1's node X; the crossed sides close a negative loop
xrip on ip sub! rppd w=0.5u l={servo_rinj_l_n} m=1 b=0
xrin op in sub! rppd w=0.5u l={servo_rinj_l_n} m=1 b=0

* wire loads
xwgp gp vss cparasitic C=30f
xwgn gn vss cparasitic C=30f
.ends servo
