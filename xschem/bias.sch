v {xschem version=3.4.7 file_version=1.3
* ----------------------------------------------------------------------------
* bias.sch : bias mirrors, common-mode sense and enable buffers
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -440 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 -400 0 0 {name=p6 lab=ib1}
C {opin.sym} -400 -360 0 0 {name=p7 lab=ib2}
C {opin.sym} -400 -320 0 0 {name=p8 lab=ib3}
C {opin.sym} -400 -280 0 0 {name=p9 lab=ib4}
C {opin.sym} -400 -240 0 0 {name=p10 lab=ib5}
C {opin.sym} -400 -200 0 0 {name=p11 lab=en_a}
C {opin.sym} -400 -160 0 0 {name=p12 lab=enb_a}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=vss}
T {enable buffers} 0 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -640 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -610 0 1 {name=l1 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -20 -640 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -640 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {first stage, light load on en} 80 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -540 0 0 {name=MNE1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l5 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -20 -540 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -510 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -540 0 1 {name=l8 sig_type=std_logic lab=vss}
T {first stage} 80 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPE2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l9 sig_type=std_logic lab=en_a}
C {lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 -430 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {drives a few pF of switch gates} 80 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 sig_type=std_logic lab=en_a}
C {lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 -270 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {drives a few pF of switch gates} 80 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MPE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} -20 -160 0 0 {name=l18 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 -190 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches en_a delay} 80 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MNE3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l21 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} -20 -60 0 0 {name=l22 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 -30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches en_a delay} 80 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 80 0 0 {name=MPE4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l25 sig_type=std_logic lab=enb_a}
C {lab_pin.sym} -20 80 0 0 {name=l26 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 20 50 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 80 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives a few pF of switch gates} 80 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNE4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l29 sig_type=std_logic lab=enb_a}
C {lab_pin.sym} -20 180 0 0 {name=l30 sig_type=std_logic lab=en_buf}
C {lab_pin.sym} 20 210 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives a few pF of switch gates} 80 170 0 0 0.2 0.2 {}
T {reference mirror} 1000 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -520 0 0 {name=MNC0 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -550 0 1 {name=l33 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 -520 0 0 {name=l34 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 -490 0 1 {name=l35 sig_type=std_logic lab=ncas0}
C {lab_pin.sym} 1020 -520 0 1 {name=l36 sig_type=std_logic lab=vss}
T {wide cascode, leaves MN0 0.3 V of Vds} 1080 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MN0 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l37 sig_type=std_logic lab=ncas0}
C {lab_pin.sym} 980 -400 0 0 {name=l38 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1020 -370 0 1 {name=l39 sig_type=std_logic lab=nsrc0}
C {lab_pin.sym} 1020 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {strong inversion, 8 um2 for matching} 1080 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MNF0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l41 sig_type=std_logic lab=nsrc0}
C {lab_pin.sym} 980 -300 0 0 {name=l42 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 1020 -270 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {copies the drop of MNF1} 1080 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -520 0 0 {name=MNC1 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -550 0 1 {name=l45 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1480 -520 0 0 {name=l46 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1520 -490 0 1 {name=l47 sig_type=std_logic lab=ncas1}
C {lab_pin.sym} 1520 -520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {holds MN1 drain at MN0 drain} 1580 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l49 sig_type=std_logic lab=ncas1}
C {lab_pin.sym} 1480 -400 0 0 {name=l50 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1520 -370 0 1 {name=l51 sig_type=std_logic lab=nsrc1}
C {lab_pin.sym} 1520 -400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {copies iref into the PMOS diode} 1580 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MNF1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l53 sig_type=std_logic lab=nsrc1}
C {lab_pin.sym} 1480 -300 0 0 {name=l54 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 1520 -270 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {series switch, cuts MN1 leakage} 1580 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=MND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l57 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 -160 0 0 {name=l58 sig_type=std_logic lab=enb_a}
C {lab_pin.sym} 1020 -130 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -160 0 1 {name=l60 sig_type=std_logic lab=vss}
T {holds the NMOS gates low} 1080 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=MPU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -670 0 1 {name=l61 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1480 -700 0 0 {name=l62 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 1520 -730 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -700 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {holds the PMOS gates high} 1580 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -700 0 0 {name=MPH l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 1 {name=l65 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 1980 -700 0 0 {name=l66 sig_type=std_logic lab=enb_a}
C {lab_pin.sym} 2020 -730 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -700 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {header for every PMOS source, 80 uA} 2080 -710 0 0 0.2 0.2 {}
T {output sources} 2000 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MP0 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 1 {name=l69 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1980 -400 0 0 {name=l70 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2020 -430 0 1 {name=l71 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 2020 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {10 uA diode, four 2/2 um fingers} 2080 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -400 0 0 {name=MP1 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -370 0 1 {name=l73 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 2480 -400 0 0 {name=l74 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2520 -430 0 1 {name=l75 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 2520 -400 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {20 uA, eight fingers} 2580 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MP2 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 1 {name=l77 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 2980 -400 0 0 {name=l78 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3020 -430 0 1 {name=l79 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 3020 -400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {10 uA, four fingers} 3080 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MP3 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 1 {name=l81 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2020 -230 0 1 {name=l83 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 2020 -200 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {10 uA, four fingers} 2080 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -200 0 0 {name=MP4 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -170 0 1 {name=l85 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 2480 -200 0 0 {name=l86 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2520 -230 0 1 {name=l87 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 2520 -200 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {10 uA, four fingers} 2580 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MP5 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 1 {name=l89 sig_type=std_logic lab=ib5}
C {lab_pin.sym} 2980 -200 0 0 {name=l90 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3020 -230 0 1 {name=l91 sig_type=std_logic lab=vdd_sw}
C {lab_pin.sym} 3020 -200 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {10 uA, four fingers; at 5 uA and less the integrator's common mode oscillates at ff_cold} 3080 -210 0 0 0.2 0.2 {}
T {common-mode sense} 1000 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1000 120 0 0 {name=RCP w=0.5e-6 l=192e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 90 0 1 {name=l93 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1000 150 0 1 {name=l94 sig_type=std_logic lab=vcm}
T {100 kohm, light load on the input} 1080 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 120 0 0 {name=RCN w=0.5e-6 l=192e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 90 0 1 {name=l95 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1500 150 0 1 {name=l96 sig_type=std_logic lab=vcm}
T {100 kohm, equal to RCP} 1580 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 120 0 0 {name=CCM model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 90 0 1 {name=l97 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2000 150 0 1 {name=l98 sig_type=std_logic lab=vss}
T {4 pF, with 50 kohm settles in 1 us} 2080 110 0 0 0.2 0.2 {}
T {wire loads} 0 320 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 420 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l99 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 0 450 0 1 {name=l100 sig_type=std_logic lab=vss}
T {gate bus} 80 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 420 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 390 0 1 {name=l101 sig_type=std_logic lab=iref}
C {lab_pin.sym} 500 450 0 1 {name=l102 sig_type=std_logic lab=vss}
T {reference pin} 580 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 420 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 390 0 1 {name=l103 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1000 450 0 1 {name=l104 sig_type=std_logic lab=vss}
T {runs to every CMFB} 1080 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 420 0 0 {name=CW4 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1500 390 0 1 {name=l105 sig_type=std_logic lab=en_a}
C {lab_pin.sym} 1500 450 0 1 {name=l106 sig_type=std_logic lab=vss}
T {runs to five op-amps} 1580 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 420 0 0 {name=CW5 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2000 390 0 1 {name=l107 sig_type=std_logic lab=enb_a}
C {lab_pin.sym} 2000 450 0 1 {name=l108 sig_type=std_logic lab=vss}
T {runs to five op-amps} 2080 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 620 0 0 {name=CW6 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 590 0 1 {name=l109 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 0 650 0 1 {name=l110 sig_type=std_logic lab=vss}
T {to its op-amp} 80 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 620 0 0 {name=CW7 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 500 590 0 1 {name=l111 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 500 650 0 1 {name=l112 sig_type=std_logic lab=vss}
T {to its op-amp} 580 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 620 0 0 {name=CW8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 590 0 1 {name=l113 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 1000 650 0 1 {name=l114 sig_type=std_logic lab=vss}
T {to its op-amp} 1080 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 620 0 0 {name=CW9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1500 590 0 1 {name=l115 sig_type=std_logic lab=ib4}
C {lab_pin.sym} 1500 650 0 1 {name=l116 sig_type=std_logic lab=vss}
T {to its op-amp} 1580 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 620 0 0 {name=CW10 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2000 590 0 1 {name=l117 sig_type=std_logic lab=ib5}
C {lab_pin.sym} 2000 650 0 1 {name=l118 sig_type=std_logic lab=vss}
T {to its op-amp} 2080 610 0 0 0.2 0.2 {}
