v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
capbank.sch : 5-bit switched MIM capacitor unit
------------------------------------------------------------} -200 -560 0 0 0.35 0.35 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=top}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=bot}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=t0}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=t1}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=t2}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 -340 0 0 {name=p7 lab=t4}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=tb0}
C {ipin.sym} -400 -300 0 0 {name=p9 lab=tb1}
C {ipin.sym} -400 -280 0 0 {name=p10 lab=tb2}
C {ipin.sym} -400 -260 0 0 {name=p11 lab=tb3}
C {ipin.sym} -400 -240 0 0 {name=p12 lab=tb4}
C {iopin.sym} -400 -220 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p14 lab=vss}
T {fixed part and wire loads} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 40 -380 0 0 {name=Cfixed model=cap_cmim w=48.25e-6 l=48.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -410 0 0 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 40 -350 0 0 {name=l16 sig_type=std_logic lab=bot}
T {48.25 um square, 3.50 pF
with its fringe at code 0} 60 -430 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 320 -380 0 0 {name=Cwire_top model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 -410 0 0 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 320 -350 0 0 {name=l18 sig_type=std_logic lab=vss}
T {top route over the array} 340 -430 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 560 -380 0 0 {name=Cwire_bot model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 560 -410 0 0 {name=l19 sig_type=std_logic lab=bot}
C {lab_pin.sym} 560 -350 0 0 {name=l20 sig_type=std_logic lab=vss}
T {bot route and the fixed
bottom plate to substrate} 580 -430 0 0 0.2 0.2 {layer=13}
T {bit 0} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 0 0 0 {name=MP0 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l21 sig_type=std_logic lab=bot}
C {lab_pin.sym} 60 -30 0 1 {name=l22 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 60 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l24 sig_type=std_logic lab=tb0}
T {above binary, the plate
load weighs on one unit} 70 -45 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MN0 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l25 sig_type=std_logic lab=bot}
C {lab_pin.sym} 260 30 0 1 {name=l26 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 260 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l28 sig_type=std_logic lab=t0}
T {half of PMOS, carries
when bot swings low} 270 -45 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 440 0 0 0 {name=Cwire_plate0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l29 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 440 30 0 0 {name=l30 sig_type=std_logic lab=vss}
T {plate route and bottom
plates to substrate} 460 -50 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C0_0 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l31 sig_type=std_logic lab=top}
C {lab_pin.sym} 640 30 0 0 {name=l32 sig_type=std_logic lab=plate0}
T {1 x 96.8 fF, 7.98 um square,
one instance each for mismatch} 640 -60 0 0 0.2 0.2 {layer=13}
T {bit 1} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 300 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 330 0 1 {name=l33 sig_type=std_logic lab=bot}
C {lab_pin.sym} 60 270 0 1 {name=l34 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 60 300 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=tb1}
T {binary with bit 4} 70 255 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=MN1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l37 sig_type=std_logic lab=bot}
C {lab_pin.sym} 260 330 0 1 {name=l38 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 260 300 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l40 sig_type=std_logic lab=t1}
T {half of PMOS, carries
when bot swings low} 270 255 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 440 300 0 0 {name=Cwire_plate1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l41 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 440 330 0 0 {name=l42 sig_type=std_logic lab=vss}
T {plate route and bottom
plates to substrate} 460 250 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cmim.sym} 640 300 0 0 {name=C1_0 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l43 sig_type=std_logic lab=top}
C {lab_pin.sym} 640 330 0 0 {name=l44 sig_type=std_logic lab=plate1}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=C1_1 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l45 sig_type=std_logic lab=top}
C {lab_pin.sym} 700 330 0 0 {name=l46 sig_type=std_logic lab=plate1}
T {2 x 96.8 fF, 7.98 um square,
one instance each for mismatch} 640 240 0 0 0.2 0.2 {layer=13}
T {bit 2} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 600 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 630 0 1 {name=l47 sig_type=std_logic lab=bot}
C {lab_pin.sym} 60 570 0 1 {name=l48 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 60 600 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=tb2}
T {binary with bit 4} 70 555 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l51 sig_type=std_logic lab=bot}
C {lab_pin.sym} 260 630 0 1 {name=l52 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 260 600 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l54 sig_type=std_logic lab=t2}
T {half of PMOS, carries
when bot swings low} 270 555 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 440 600 0 0 {name=Cwire_plate2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l55 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 440 630 0 0 {name=l56 sig_type=std_logic lab=vss}
T {plate route and bottom
plates to substrate} 460 550 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cmim.sym} 640 600 0 0 {name=C2_0 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l57 sig_type=std_logic lab=top}
C {lab_pin.sym} 640 630 0 0 {name=l58 sig_type=std_logic lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=C2_1 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l59 sig_type=std_logic lab=top}
C {lab_pin.sym} 700 630 0 0 {name=l60 sig_type=std_logic lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 760 600 0 0 {name=C2_2 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 570 0 0 {name=l61 sig_type=std_logic lab=top}
C {lab_pin.sym} 760 630 0 0 {name=l62 sig_type=std_logic lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 820 600 0 0 {name=C2_3 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l63 sig_type=std_logic lab=top}
C {lab_pin.sym} 820 630 0 0 {name=l64 sig_type=std_logic lab=plate2}
T {4 x 96.8 fF, 7.98 um square,
one instance each for mismatch} 640 540 0 0 0.2 0.2 {layer=13}
T {bit 3} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 900 0 0 {name=MP3 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 930 0 1 {name=l65 sig_type=std_logic lab=bot}
C {lab_pin.sym} 60 870 0 1 {name=l66 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 60 900 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l68 sig_type=std_logic lab=tb3}
T {binary with bit 4} 70 855 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 900 0 0 {name=MN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=l69 sig_type=std_logic lab=bot}
C {lab_pin.sym} 260 930 0 1 {name=l70 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 260 900 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 900 0 0 {name=l72 sig_type=std_logic lab=t3}
T {half of PMOS, carries
when bot swings low} 270 855 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 440 900 0 0 {name=Cwire_plate3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l73 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 440 930 0 0 {name=l74 sig_type=std_logic lab=vss}
T {plate route and bottom
plates to substrate} 460 850 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cmim.sym} 640 900 0 0 {name=C3_0 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 870 0 0 {name=l75 sig_type=std_logic lab=top}
C {lab_pin.sym} 640 930 0 0 {name=l76 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 700 900 0 0 {name=C3_1 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l77 sig_type=std_logic lab=top}
C {lab_pin.sym} 700 930 0 0 {name=l78 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 760 900 0 0 {name=C3_2 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 870 0 0 {name=l79 sig_type=std_logic lab=top}
C {lab_pin.sym} 760 930 0 0 {name=l80 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 820 900 0 0 {name=C3_3 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l81 sig_type=std_logic lab=top}
C {lab_pin.sym} 820 930 0 0 {name=l82 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 880 900 0 0 {name=C3_4 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 870 0 0 {name=l83 sig_type=std_logic lab=top}
C {lab_pin.sym} 880 930 0 0 {name=l84 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 940 900 0 0 {name=C3_5 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 870 0 0 {name=l85 sig_type=std_logic lab=top}
C {lab_pin.sym} 940 930 0 0 {name=l86 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=C3_6 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l87 sig_type=std_logic lab=top}
C {lab_pin.sym} 1000 930 0 0 {name=l88 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 1060 900 0 0 {name=C3_7 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l89 sig_type=std_logic lab=top}
C {lab_pin.sym} 1060 930 0 0 {name=l90 sig_type=std_logic lab=plate3}
T {8 x 96.8 fF, 7.98 um square,
one instance each for mismatch} 640 840 0 0 0.2 0.2 {layer=13}
T {bit 4} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 1200 0 0 {name=MP4 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1230 0 1 {name=l91 sig_type=std_logic lab=bot}
C {lab_pin.sym} 60 1170 0 1 {name=l92 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 60 1200 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l94 sig_type=std_logic lab=tb4}
T {R_on*C_bit 3.6 ns at ss_cold,
under the 5 ns limit} 70 1155 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=MN4 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l95 sig_type=std_logic lab=bot}
C {lab_pin.sym} 260 1230 0 1 {name=l96 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 260 1200 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l98 sig_type=std_logic lab=t4}
T {half of PMOS, carries
when bot swings low} 270 1155 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 440 1200 0 0 {name=Cwire_plate4 model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l99 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 440 1230 0 0 {name=l100 sig_type=std_logic lab=vss}
T {plate route and bottom
plates to substrate} 460 1150 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/cap_cmim.sym} 640 1200 0 0 {name=C4_0 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l101 sig_type=std_logic lab=top}
C {lab_pin.sym} 640 1230 0 0 {name=l102 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 700 1200 0 0 {name=C4_1 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l103 sig_type=std_logic lab=top}
C {lab_pin.sym} 700 1230 0 0 {name=l104 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 760 1200 0 0 {name=C4_2 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 1170 0 0 {name=l105 sig_type=std_logic lab=top}
C {lab_pin.sym} 760 1230 0 0 {name=l106 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 820 1200 0 0 {name=C4_3 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l107 sig_type=std_logic lab=top}
C {lab_pin.sym} 820 1230 0 0 {name=l108 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 880 1200 0 0 {name=C4_4 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 1170 0 0 {name=l109 sig_type=std_logic lab=top}
C {lab_pin.sym} 880 1230 0 0 {name=l110 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 940 1200 0 0 {name=C4_5 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 1170 0 0 {name=l111 sig_type=std_logic lab=top}
C {lab_pin.sym} 940 1230 0 0 {name=l112 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=C4_6 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l113 sig_type=std_logic lab=top}
C {lab_pin.sym} 1000 1230 0 0 {name=l114 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1060 1200 0 0 {name=C4_7 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l115 sig_type=std_logic lab=top}
C {lab_pin.sym} 1060 1230 0 0 {name=l116 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1120 1200 0 0 {name=C4_8 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l117 sig_type=std_logic lab=top}
C {lab_pin.sym} 1120 1230 0 0 {name=l118 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1180 1200 0 0 {name=C4_9 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 1170 0 0 {name=l119 sig_type=std_logic lab=top}
C {lab_pin.sym} 1180 1230 0 0 {name=l120 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1240 1200 0 0 {name=C4_10 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 1170 0 0 {name=l121 sig_type=std_logic lab=top}
C {lab_pin.sym} 1240 1230 0 0 {name=l122 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1300 1200 0 0 {name=C4_11 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l123 sig_type=std_logic lab=top}
C {lab_pin.sym} 1300 1230 0 0 {name=l124 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1360 1200 0 0 {name=C4_12 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1170 0 0 {name=l125 sig_type=std_logic lab=top}
C {lab_pin.sym} 1360 1230 0 0 {name=l126 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1420 1200 0 0 {name=C4_13 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l127 sig_type=std_logic lab=top}
C {lab_pin.sym} 1420 1230 0 0 {name=l128 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1480 1200 0 0 {name=C4_14 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l129 sig_type=std_logic lab=top}
C {lab_pin.sym} 1480 1230 0 0 {name=l130 sig_type=std_logic lab=plate4}
C {sg13g2_pr/cap_cmim.sym} 1540 1200 0 0 {name=C4_15 model=cap_cmim w=7.98e-6 l=7.98e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 1170 0 0 {name=l131 sig_type=std_logic lab=top}
C {lab_pin.sym} 1540 1230 0 0 {name=l132 sig_type=std_logic lab=plate4}
T {16 x 96.8 fF, 7.98 um square,
one instance each for mismatch} 640 1140 0 0 0.2 0.2 {layer=13}
