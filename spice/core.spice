* ----------------------------------------------------------------------------
* core.spice : Sunlath analog chain with bias and servo
* ----------------------------------------------------------------------------
* LPF1, PGA1, LPF2 and PGA2 in a row, the servo from the output back to LPF1's
* node X, and the bias block. Gain and tune codes reach the switches with no
* decoder; only their complements are made here.

.subckt core inp inn outp outn g1_0 g1_1 g1_2 g2_0 g2_1 g2_2 g2_3
+ tune0 tune1 tune2 tune3 tune4 iref en servo_wide vdd vss

* bias, common mode sensed from the input
xbias iref en inp inn vcm ib1 ib2 ib3 ib4 ib5 en_a enb_a vdd vss bias

* chain
xlpf1 inp inn o1p o1n xp xn tune0 tune1 tune2 tune3 tune4 tb0 tb1 tb2 tb3 tb4
+ vcm ib1 en_a enb_a vdd vss lpf1
xpga1 o1p o1n o2p o2n g1_0 g1_1 g1_2 vss g1b0 g1b1 g1b2 vdd
+ vcm ib2 en_a enb_a vdd vss pga1
xlpf2 o2p o2n o3p o3n tune0 tune1 tune2 tune3 tune4 tb0 tb1 tb2 tb3 tb4
+ vcm ib3 en_a enb_a vdd vss lpf2
xpga2 o3p o3n outp outn g2_0 g2_1 g2_2 g2_3 g2b0 g2b1 g2b2 g2b3
+ vcm ib4 en_a enb_a vdd vss pga2

* offset servo
xservo outp outn xp xn servo_wide tune0 tune1 tune2 tune3 tune4 tb0 tb1 tb2 tb3 tb4
+ vcm ib5 en_a enb_a vdd vss servo

* code complements; the tune lines fan out to 50 capbank units
xmt0n tb0 tune0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmt0p tb0 tune0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmt1n tb1 tune1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmt1p tb1 tune1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmt2n tb2 tune2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmt2p tb2 tune2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmt3n tb3 tune3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmt3p tb3 tune3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmt4n tb4 tune4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmt4p tb4 tune4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* gain-code complements, one tap tree each, minimum size
xmg10n g1b0 g1_0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmg10p g1b0 g1_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmg11n g1b1 g1_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmg11p g1b1 g1_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmg12n g1b2 g1_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmg12p g1b2 g1_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmg20n g2b0 g2_0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmg20p g2b0 g2_0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmg21n g2b1 g2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmg21p g2b1 g2_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmg22n g2b2 g2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmg22p g2b2 g2_2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmg23n g2b3 g2_3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmg23p g2b3 g2_3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* wire loads on the long nets
xwvcm vcm  vss cparasitic C=100f
xwop  outp vss cparasitic C=50f
xwon  outn vss cparasitic C=50f
.ends core
