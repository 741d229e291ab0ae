v {xschem version=3.4.6 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -1230 0 0 0.5 0.5 {}
T {opamp.sch : fully differential two-stage Miller op-amp} -400 -1200 0 0 0.5 0.5 {}
T {------------------------------------------------------------} -400 -1170 0 0 0.5 0.5 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=en}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=enb}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
T {bias and cascode bias} -40 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -300 0 0 {name=M16 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference diode} 110 -264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -180 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copies switch drop of the legs} 110 -144 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -300 0 0 {name=M9 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {5 uA leg} 410 -264 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -180 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down switch} 410 -144 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -730 0 1 {name=R3 w=2u l=60u model=rppd body=sub! spiceprefix=X b=0 m=1}
T {nine times R1} 420 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -460 0 0 {name=M11 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode, one finger of M5} 410 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -670 0 1 {name=R10 w=2u l=60u model=rppd body=sub! spiceprefix=X b=0 m=1}
T {matches R3} 720 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -460 0 0 {name=M12 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of the pbias leg, 0.5x ibias} 710 -424 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -300 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets input pair VDS near 0.17 V} 710 -264 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -800 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -20 -800 400 -800 {}
N 400 -800 700 -800 {}
N 400 -760 400 -800 {}
N 700 -700 700 -800 {}
N 400 -700 400 -490 {}
C {lab_wire.sym} 400 -600 0 0 {name=l2 sig_type=std_logic lab=pbdeg}
N 700 -640 700 -490 {}
C {lab_wire.sym} 700 -560 0 0 {name=l3 sig_type=std_logic lab=casdeg}
C {lab_pin.sym} -20 -360 0 0 {name=l4 sig_type=std_logic lab=ibias}
N -20 -360 40 -360 {}
N 40 -360 100 -360 {}
N 40 -360 40 -300 {}
N 40 -300 60 -300 {}
N 100 -330 100 -360 {}
N 100 -360 340 -360 {}
N 340 -360 340 -300 {}
N 340 -300 360 -300 {}
N 100 -270 100 -210 {}
C {lab_wire.sym} 100 -230 0 0 {name=l5 sig_type=std_logic lab=snbias}
N 360 -460 340 -460 {}
N 340 -460 340 -400 {}
N 340 -400 400 -400 {}
N 400 -430 400 -400 {}
N 400 -400 400 -330 {}
N 400 -400 640 -400 {}
N 640 -400 640 -460 {}
N 640 -460 660 -460 {}
C {lab_wire.sym} 540 -400 0 0 {name=l6 sig_type=std_logic lab=pbias}
N 400 -270 400 -210 {}
C {lab_wire.sym} 400 -230 0 0 {name=l7 sig_type=std_logic lab=snpb}
N 660 -300 640 -300 {}
N 640 -300 640 -380 {}
N 640 -380 700 -380 {}
N 700 -430 700 -380 {}
N 700 -380 700 -330 {}
N 700 -380 800 -380 {}
C {lab_pin.sym} 800 -380 0 1 {name=l8 sig_type=std_logic lab=vcas}
N 700 -270 700 -220 {}
N 700 -220 800 -220 {}
C {lab_pin.sym} 800 -220 0 1 {name=l9 sig_type=std_logic lab=tail}
N 60 -180 0 -180 {}
C {lab_pin.sym} 0 -180 0 0 {name=l10 sig_type=std_logic lab=en}
N 360 -180 300 -180 {}
C {lab_pin.sym} 300 -180 0 0 {name=l11 sig_type=std_logic lab=en}
N 100 -150 100 -100 {}
N 400 -150 400 -100 {}
N 100 -180 150 -180 {}
N 150 -180 150 -100 {}
N 400 -180 450 -180 {}
N 450 -180 450 -100 {}
C {lab_pin.sym} -20 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
N -20 -100 100 -100 {}
N 100 -100 150 -100 {}
N 150 -100 400 -100 {}
N 400 -100 450 -100 {}
C {lab_pin.sym} 100 -300 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -300 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -460 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -460 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {first-stage loads} 1100 -1010 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -880 0 1 {name=R1 w=2u l=6.67u model=rppd body=sub! spiceprefix=X b=0 m=1}
T {R3 / 9, cuts load noise} 1220 -885 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -880 0 0 {name=R2 w=2u l=6.67u model=rppd body=sub! spiceprefix=X b=0 m=1}
T {matches R1} 1980 -885 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -760 0 0 {name=M5 l=2u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fixed 4.5x share, nine fingers of M11} 1150 -750 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -760 0 1 {name=M6 l=2u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M5} 2050 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1490 -760 0 1 {name=M7 l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {CMFB share, 5.5x at balance, sums to 10x} 1460 -724 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1710 -760 0 0 {name=M8 l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M7} 1740 -724 0 0 0.2 0.2 {}
N 1470 -760 1420 -760 {}
N 1420 -760 1420 -960 {}
N 1730 -760 1780 -760 {}
N 1780 -760 1780 -960 {}
C {lab_pin.sym} 1120 -960 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 1120 -960 1200 -960 {}
N 1200 -960 1420 -960 {}
N 1420 -960 1470 -960 {}
N 1470 -960 1730 -960 {}
N 1730 -960 1780 -960 {}
N 1780 -960 2000 -960 {}
N 1200 -910 1200 -960 {}
N 2000 -910 2000 -960 {}
N 1470 -790 1470 -960 {}
N 1730 -790 1730 -960 {}
N 1200 -850 1200 -790 {}
C {lab_wire.sym} 1200 -820 0 0 {name=l19 sig_type=std_logic lab=loadp}
N 2000 -850 2000 -790 {}
C {lab_wire.sym} 2000 -820 0 0 {name=l20 sig_type=std_logic lab=loadn}
N 1160 -760 1100 -760 {}
C {lab_pin.sym} 1100 -760 0 0 {name=l21 sig_type=std_logic lab=pbias}
N 2040 -760 2100 -760 {}
C {lab_pin.sym} 2100 -760 0 1 {name=l22 sig_type=std_logic lab=pbias}
N 1510 -760 1600 -760 {}
N 1600 -760 1690 -760 {}
N 1600 -760 1600 -840 {}
C {lab_pin.sym} 1600 -840 0 1 {name=l23 sig_type=std_logic lab=vcmfb}
T {cascodes} 1100 -610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1490 -560 0 1 {name=M3 l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, low VDSAT for ss_hot headroom} 1460 -524 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 -560 0 0 {name=M4 l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M3} 1740 -524 0 0 0.2 0.2 {}
N 1200 -730 1200 -660 {}
N 2000 -730 2000 -660 {}
N 1200 -660 1470 -660 {}
N 1730 -660 2000 -660 {}
N 1470 -730 1470 -660 {}
N 1730 -730 1730 -660 {}
N 1470 -660 1470 -590 {}
N 1730 -660 1730 -590 {}
N 1200 -660 1120 -660 {}
C {lab_pin.sym} 1120 -660 0 0 {name=l24 sig_type=std_logic lab=gatep}
N 2000 -660 2080 -660 {}
C {lab_pin.sym} 2080 -660 0 1 {name=l25 sig_type=std_logic lab=gaten}
N 1510 -560 1600 -560 {}
N 1600 -560 1690 -560 {}
N 1600 -560 1600 -620 {}
C {lab_pin.sym} 1600 -620 0 1 {name=l26 sig_type=std_logic lab=vcas}
T {input pair with tail} 1100 -470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -420 0 0 {name=M1 l=1u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {240 um2 gate for low flicker} 1420 -410 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -420 0 1 {name=M2 l=1u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1} 1780 -410 0 0 0.2 0.2 {}
N 1470 -530 1470 -450 {}
C {lab_wire.sym} 1470 -490 0 0 {name=l27 sig_type=std_logic lab=midp}
N 1730 -530 1730 -450 {}
C {lab_wire.sym} 1730 -490 0 0 {name=l28 sig_type=std_logic lab=midn}
N 1430 -420 1360 -420 {}
C {lab_pin.sym} 1360 -420 0 0 {name=l29 sig_type=std_logic lab=inp}
N 1770 -420 1840 -420 {}
C {lab_pin.sym} 1840 -420 0 1 {name=l30 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -270 0 0 {name=M14 l=1u w=205u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20.5x, M13 returns 0.5x into the tail} 1530 -260 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -150 0 0 {name=M15 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down switch} 1530 -140 0 1 0.2 0.2 {}
N 1470 -390 1470 -340 {}
N 1470 -340 1600 -340 {}
N 1600 -340 1730 -340 {}
N 1730 -390 1730 -340 {}
N 1600 -340 1600 -300 {}
C {lab_wire.sym} 1540 -340 0 0 {name=l31 sig_type=std_logic lab=tail}
N 1560 -270 1540 -270 {}
C {lab_pin.sym} 1540 -270 0 0 {name=l32 sig_type=std_logic lab=ibias}
N 1600 -240 1600 -180 {}
C {lab_wire.sym} 1600 -210 0 0 {name=l33 sig_type=std_logic lab=sntail}
N 1560 -150 1540 -150 {}
C {lab_pin.sym} 1540 -150 0 0 {name=l34 sig_type=std_logic lab=en}
N 1600 -120 1600 -60 {}
N 1600 -150 1650 -150 {}
N 1650 -150 1650 -60 {}
C {lab_pin.sym} 1500 -60 0 0 {name=l35 sig_type=std_logic lab=vss}
N 1500 -60 1600 -60 {}
N 1600 -60 1650 -60 {}
C {lab_pin.sym} 1470 -420 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 -420 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 -560 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 -560 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -270 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -760 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -760 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {Miller compensation} 2270 -820 0 0 0.3 0.3 {}
T {At ss_cold the MZ gate runs out of headroom above 10 uA, so an NMOS in parallel takes over as VSG of M18 grows.} 2270 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2370 -560 0 0 {name=MZ1 l=0.3u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {triode, tracks 1/gm of M18} 2370 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2670 -560 2 0 {name=MZ3 l=0.2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parallel to MZ1} 2670 -630 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3130 -560 0 1 {name=MZ2 l=0.3u w=26u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MZ1} 3130 -650 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2830 -560 2 1 {name=MZ4 l=0.2u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MZ3} 2830 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 -470 0 0 {name=C1 model=cap_cmim w=47.3u l=56u m=1 spiceprefix=X}
T {4.0 pF, servo PM on the extraction at ff_hot} 2530 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2980 -470 0 1 {name=C2 model=cap_cmim w=47.3u l=56u m=1 spiceprefix=X}
T {matches C1} 2970 -425 0 1 0.2 0.2 {}
C {lab_pin.sym} 2310 -620 0 0 {name=l43 sig_type=std_logic lab=gatep}
N 2310 -620 2390 -620 {}
N 2390 -620 2440 -620 {}
N 2440 -620 2650 -620 {}
N 2390 -560 2440 -560 {}
N 2440 -560 2440 -620 {}
N 2390 -590 2390 -620 {}
N 2650 -590 2650 -620 {}
N 2390 -530 2390 -500 {}
N 2650 -530 2650 -500 {}
N 2390 -500 2520 -500 {}
N 2520 -500 2650 -500 {}
C {lab_wire.sym} 2450 -500 0 0 {name=l44 sig_type=std_logic lab=zerop}
N 2520 -440 2520 -400 {}
C {lab_pin.sym} 2520 -400 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3190 -620 0 1 {name=l46 sig_type=std_logic lab=gaten}
N 3190 -620 3110 -620 {}
N 3110 -620 3060 -620 {}
N 3060 -620 2850 -620 {}
N 3110 -560 3060 -560 {}
N 3060 -560 3060 -620 {}
N 3110 -590 3110 -620 {}
N 2850 -590 2850 -620 {}
N 3110 -530 3110 -500 {}
N 2850 -530 2850 -500 {}
N 3110 -500 2980 -500 {}
N 2980 -500 2850 -500 {}
C {lab_wire.sym} 3050 -500 0 0 {name=l47 sig_type=std_logic lab=zeron}
N 2980 -440 2980 -400 {}
C {lab_pin.sym} 2980 -400 0 1 {name=l48 sig_type=std_logic lab=outn}
N 2690 -560 2750 -560 {}
N 2750 -560 2810 -560 {}
N 2750 -560 2750 -480 {}
C {lab_pin.sym} 2750 -480 0 0 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 2650 -560 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2850 -560 0 1 {name=l51 sig_type=std_logic lab=vss}
T {nulling gate replica} 2330 -330 0 0 0.3 0.3 {}
T {MB, MZ1 and MZ2 sit in wells tied to their sources,} 2330 -300 0 0 0.2 0.2 {}
T {so their thresholds match and the replica gains headroom.} 2330 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2730 -220 0 0 {name=MA l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one finger of M18 at its density} 2760 -184 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2730 -80 0 0 {name=MB l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one MZ1 finger, sets its overdrive} 2760 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 80 0 0 {name=MR l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5x ibias} 2760 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2730 200 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down switch} 2760 236 0 0 0.2 0.2 {}
N 2750 -250 2750 -290 {}
C {lab_pin.sym} 2750 -290 0 1 {name=l52 sig_type=std_logic lab=outsrc}
N 2710 -220 2690 -220 {}
N 2690 -220 2690 -160 {}
N 2690 -160 2750 -160 {}
N 2750 -190 2750 -160 {}
N 2750 -160 2750 -110 {}
N 2750 -160 2800 -160 {}
N 2750 -80 2800 -80 {}
N 2800 -80 2800 -160 {}
C {lab_wire.sym} 2750 -130 0 0 {name=l53 sig_type=std_logic lab=za}
N 2710 -80 2690 -80 {}
N 2690 -80 2690 -20 {}
N 2750 -50 2750 -20 {}
N 2290 -20 2690 -20 {}
N 2690 -20 2750 -20 {}
N 2750 -20 3210 -20 {}
N 2350 -560 2290 -560 {}
N 2290 -560 2290 -20 {}
N 3150 -560 3210 -560 {}
N 3210 -560 3210 -20 {}
C {lab_wire.sym} 2550 -20 0 0 {name=l54 sig_type=std_logic lab=vz}
N 2750 -20 2750 50 {}
N 2710 80 2670 80 {}
C {lab_pin.sym} 2670 80 0 0 {name=l55 sig_type=std_logic lab=ibias}
N 2750 110 2750 170 {}
C {lab_wire.sym} 2750 140 0 0 {name=l56 sig_type=std_logic lab=snz}
N 2710 200 2670 200 {}
C {lab_pin.sym} 2670 200 0 0 {name=l57 sig_type=std_logic lab=en}
N 2750 230 2750 270 {}
N 2750 200 2800 200 {}
N 2800 200 2800 270 {}
C {lab_pin.sym} 2750 270 0 0 {name=l58 sig_type=std_logic lab=vss}
N 2750 270 2800 270 {}
C {lab_pin.sym} 2750 -220 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2750 80 0 1 {name=l60 sig_type=std_logic lab=vss}
T {output stage} 3350 -1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3630 -820 0 0 {name=M37 l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header cuts output leakage in power-down} 3660 -784 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3430 -680 0 0 {name=M18 l=0.3u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5x per finger, low VSG for headroom} 3400 -670 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3870 -680 0 1 {name=M19 l=0.3u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M18} 3900 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3430 -500 0 0 {name=M20 l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 uA sink, 10x reference} 3400 -490 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3870 -500 0 1 {name=M21 l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M20} 3900 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3430 -380 0 0 {name=M22 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down switch} 3400 -370 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3870 -380 0 1 {name=M23 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down switch} 3900 -370 0 0 0.2 0.2 {}
N 3650 -850 3650 -900 {}
N 3650 -820 3700 -820 {}
N 3700 -820 3700 -900 {}
C {lab_pin.sym} 3550 -900 0 0 {name=l61 sig_type=std_logic lab=vdd}
N 3550 -900 3650 -900 {}
N 3650 -900 3700 -900 {}
N 3610 -820 3570 -820 {}
C {lab_pin.sym} 3570 -820 0 0 {name=l62 sig_type=std_logic lab=enb}
N 3650 -790 3650 -760 {}
N 3450 -760 3650 -760 {}
N 3650 -760 3850 -760 {}
N 3450 -710 3450 -760 {}
N 3850 -710 3850 -760 {}
C {lab_wire.sym} 3550 -760 0 0 {name=l63 sig_type=std_logic lab=outsrc}
N 3410 -680 3370 -680 {}
C {lab_pin.sym} 3370 -680 0 0 {name=l64 sig_type=std_logic lab=gatep}
N 3890 -680 3930 -680 {}
C {lab_pin.sym} 3930 -680 0 1 {name=l65 sig_type=std_logic lab=gaten}
N 3450 -650 3450 -590 {}
N 3450 -590 3450 -530 {}
N 3450 -590 3560 -590 {}
C {lab_pin.sym} 3560 -590 0 1 {name=l66 sig_type=std_logic lab=outp}
N 3850 -650 3850 -590 {}
N 3850 -590 3850 -530 {}
N 3850 -590 3740 -590 {}
C {lab_pin.sym} 3740 -590 0 0 {name=l67 sig_type=std_logic lab=outn}
N 3410 -500 3370 -500 {}
C {lab_pin.sym} 3370 -500 0 0 {name=l68 sig_type=std_logic lab=ibias}
N 3890 -500 3930 -500 {}
C {lab_pin.sym} 3930 -500 0 1 {name=l69 sig_type=std_logic lab=ibias}
N 3450 -470 3450 -410 {}
C {lab_wire.sym} 3450 -440 0 0 {name=l70 sig_type=std_logic lab=snoutp}
N 3850 -470 3850 -410 {}
C {lab_wire.sym} 3850 -440 0 0 {name=l71 sig_type=std_logic lab=snoutn}
N 3410 -380 3370 -380 {}
C {lab_pin.sym} 3370 -380 0 0 {name=l72 sig_type=std_logic lab=en}
N 3890 -380 3930 -380 {}
C {lab_pin.sym} 3930 -380 0 1 {name=l73 sig_type=std_logic lab=en}
N 3450 -350 3450 -300 {}
N 3850 -350 3850 -300 {}
N 3450 -380 3500 -380 {}
N 3500 -380 3500 -300 {}
N 3850 -380 3800 -380 {}
N 3800 -380 3800 -300 {}
C {lab_pin.sym} 3370 -300 0 0 {name=l74 sig_type=std_logic lab=vss}
N 3370 -300 3450 -300 {}
N 3450 -300 3500 -300 {}
N 3500 -300 3800 -300 {}
N 3800 -300 3850 -300 {}
C {lab_pin.sym} 3450 -680 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3850 -680 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3450 -500 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3850 -500 0 0 {name=l78 sig_type=std_logic lab=vss}
T {output common-mode sense} 4080 -480 0 0 0.3 0.3 {}
T {200 kohm, light output load} 4120 -410 0 0 0.2 0.2 {}
T {1 pF, its zero cancels the sense pole} 4540 -390 0 0 0.2 0.2 {}
T {matches C3} 4860 -410 0 1 0.2 0.2 {}
T {matches R6} 5340 -410 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4180 -290 0 1 {name=R6 w=0.5u l=380u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4580 -290 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4820 -290 0 1 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5280 -250 0 1 {name=R7 w=0.5u l=380u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4120 -360 0 0 {name=l79 sig_type=std_logic lab=outp}
N 4120 -360 4180 -360 {}
N 4180 -360 4580 -360 {}
N 4180 -320 4180 -360 {}
N 4580 -320 4580 -360 {}
C {lab_pin.sym} 5340 -360 0 1 {name=l80 sig_type=std_logic lab=outn}
N 5340 -360 5280 -360 {}
N 5280 -360 4820 -360 {}
N 5280 -280 5280 -360 {}
N 4820 -320 4820 -360 {}
T {CMFB amplifier} 5420 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5520 -640 0 0 {name=M28 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode, 1:2.75 to M7 and M8} 5470 -630 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 -640 0 1 {name=M29 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M28} 6210 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 -480 0 0 {name=M24 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {CM sense pair} 5550 -444 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 -480 0 1 {name=M25 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M24} 6130 -444 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5720 -340 0 1 {name=R8 w=0.5u l=6u model=rppd body=sub! spiceprefix=X b=0 m=1}
T {6.4 kohm between sources sets CMFB crossover} 5730 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5960 -340 0 0 {name=R9 w=0.5u l=6u model=rppd body=sub! spiceprefix=X b=0 m=1}
T {matches R8} 5950 -230 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 -240 0 0 {name=M26 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x per side, no DC drop in R8 and R9} 5550 -204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6160 -240 0 1 {name=M38 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M26} 6130 -204 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5820 -110 0 0 {name=M27 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {power-down switch} 5730 -100 0 1 0.2 0.2 {}
N 4180 -260 4180 -120 {}
N 4580 -260 4580 -120 {}
N 4820 -260 4820 -120 {}
N 5280 -220 5280 -120 {}
N 4180 -120 4580 -120 {}
N 4580 -120 4820 -120 {}
N 4820 -120 5280 -120 {}
N 5280 -120 5380 -120 {}
N 5380 -120 5380 -480 {}
N 5380 -480 5500 -480 {}
C {lab_wire.sym} 4940 -120 0 0 {name=l81 sig_type=std_logic lab=vcms}
N 5540 -640 5590 -640 {}
N 5590 -640 5590 -760 {}
N 6140 -640 6090 -640 {}
N 6090 -640 6090 -760 {}
C {lab_pin.sym} 5420 -760 0 0 {name=l82 sig_type=std_logic lab=vdd}
N 5420 -760 5540 -760 {}
N 5540 -760 5590 -760 {}
N 5590 -760 6090 -760 {}
N 6090 -760 6140 -760 {}
N 5540 -670 5540 -760 {}
N 6140 -670 6140 -760 {}
N 5500 -640 5480 -640 {}
N 5480 -640 5480 -560 {}
N 5480 -560 5540 -560 {}
N 5540 -610 5540 -560 {}
N 5540 -560 5540 -510 {}
N 5480 -560 5420 -560 {}
C {lab_pin.sym} 5420 -560 0 0 {name=l83 sig_type=std_logic lab=vcmfb}
N 6180 -640 6200 -640 {}
N 6200 -640 6200 -560 {}
N 6200 -560 6140 -560 {}
N 6140 -610 6140 -560 {}
N 6140 -560 6140 -510 {}
N 6200 -560 6260 -560 {}
C {lab_pin.sym} 6260 -560 0 1 {name=l84 sig_type=std_logic lab=cmref}
N 6180 -480 6260 -480 {}
C {lab_pin.sym} 6260 -480 0 1 {name=l85 sig_type=std_logic lab=vcm}
N 5540 -450 5540 -400 {}
N 5540 -400 5540 -270 {}
N 5540 -400 5720 -400 {}
N 5720 -400 5720 -370 {}
C {lab_wire.sym} 5620 -400 0 0 {name=l86 sig_type=std_logic lab=cmsp}
N 6140 -450 6140 -400 {}
N 6140 -400 6140 -270 {}
N 6140 -400 5960 -400 {}
N 5960 -400 5960 -370 {}
C {lab_wire.sym} 6060 -400 0 0 {name=l87 sig_type=std_logic lab=cmsn}
N 5720 -310 5720 -280 {}
N 5720 -280 5840 -280 {}
N 5840 -280 5960 -280 {}
N 5960 -310 5960 -280 {}
C {lab_wire.sym} 5840 -280 0 0 {name=l88 sig_type=std_logic lab=cmtail}
N 5500 -240 5440 -240 {}
C {lab_pin.sym} 5440 -240 0 0 {name=l89 sig_type=std_logic lab=ibias}
N 6180 -240 6260 -240 {}
C {lab_pin.sym} 6260 -240 0 1 {name=l90 sig_type=std_logic lab=ibias}
N 5540 -210 5540 -170 {}
N 5540 -170 5840 -170 {}
N 5840 -170 6140 -170 {}
N 6140 -210 6140 -170 {}
N 5840 -170 5840 -140 {}
C {lab_wire.sym} 5690 -170 0 0 {name=l91 sig_type=std_logic lab=sncm}
N 5800 -110 5760 -110 {}
C {lab_pin.sym} 5760 -110 0 0 {name=l92 sig_type=std_logic lab=en}
N 5840 -80 5840 -20 {}
N 5840 -110 5890 -110 {}
N 5890 -110 5890 -20 {}
C {lab_pin.sym} 5740 -20 0 0 {name=l93 sig_type=std_logic lab=vss}
N 5740 -20 5840 -20 {}
N 5840 -20 5890 -20 {}
C {lab_pin.sym} 5540 -480 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6140 -480 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5540 -240 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6140 -240 0 0 {name=l97 sig_type=std_logic lab=vss}
T {power-down switches} 6740 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6840 -640 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output PMOS off} 6800 -550 0 0 0.2 0.2 {}
N 6860 -670 6860 -760 {}
N 6820 -640 6800 -640 {}
N 6800 -640 6800 -570 {}
N 6860 -610 6860 -590 {}
C {lab_pin.sym} 6860 -590 0 1 {name=l98 sig_type=std_logic lab=gatep}
N 6860 -640 6910 -640 {}
N 6910 -640 6910 -760 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7060 -640 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output PMOS off} 7020 -550 0 0 0.2 0.2 {}
N 7080 -670 7080 -760 {}
N 7040 -640 7020 -640 {}
N 7020 -640 7020 -570 {}
N 7080 -610 7080 -590 {}
C {lab_pin.sym} 7080 -590 0 1 {name=l99 sig_type=std_logic lab=gaten}
N 7080 -640 7130 -640 {}
N 7130 -640 7130 -760 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7280 -640 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load gate to off rail} 7240 -550 0 0 0.2 0.2 {}
N 7300 -670 7300 -760 {}
N 7260 -640 7240 -640 {}
N 7240 -640 7240 -570 {}
N 7300 -610 7300 -590 {}
C {lab_pin.sym} 7300 -590 0 1 {name=l100 sig_type=std_logic lab=vcmfb}
N 7300 -640 7350 -640 {}
N 7350 -640 7350 -760 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7500 -640 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode gate to off rail} 7460 -550 0 0 0.2 0.2 {}
N 7520 -670 7520 -760 {}
N 7480 -640 7460 -640 {}
N 7460 -640 7460 -570 {}
N 7520 -610 7520 -590 {}
C {lab_pin.sym} 7520 -590 0 1 {name=l101 sig_type=std_logic lab=cmref}
N 7520 -640 7570 -640 {}
N 7570 -640 7570 -760 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7720 -640 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load gate to off rail} 7680 -550 0 0 0.2 0.2 {}
N 7740 -670 7740 -760 {}
N 7700 -640 7680 -640 {}
N 7680 -640 7680 -570 {}
N 7740 -610 7740 -590 {}
C {lab_pin.sym} 7740 -590 0 1 {name=l102 sig_type=std_logic lab=pbias}
N 7740 -640 7790 -640 {}
N 7790 -640 7790 -760 {}
C {lab_pin.sym} 6740 -760 0 0 {name=l103 sig_type=std_logic lab=vdd}
N 6740 -760 6860 -760 {}
N 6860 -760 6910 -760 {}
N 6910 -760 7080 -760 {}
N 7080 -760 7130 -760 {}
N 7130 -760 7300 -760 {}
N 7300 -760 7350 -760 {}
N 7350 -760 7520 -760 {}
N 7520 -760 7570 -760 {}
N 7570 -760 7740 -760 {}
N 7740 -760 7790 -760 {}
C {lab_pin.sym} 6740 -570 0 0 {name=l104 sig_type=std_logic lab=en}
N 6740 -570 6800 -570 {}
N 6800 -570 7020 -570 {}
N 7020 -570 7240 -570 {}
N 7240 -570 7460 -570 {}
N 7460 -570 7680 -570 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6840 -380 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode gate to off rail} 6800 -290 0 0 0.2 0.2 {}
N 6860 -350 6860 -320 {}
N 6820 -380 6800 -380 {}
N 6800 -380 6800 -460 {}
N 6860 -410 6860 -430 {}
C {lab_pin.sym} 6860 -430 0 1 {name=l105 sig_type=std_logic lab=vcas}
N 6860 -380 6910 -380 {}
N 6910 -380 6910 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7060 -380 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink gates to off rail} 7020 -290 0 0 0.2 0.2 {}
N 7080 -350 7080 -320 {}
N 7040 -380 7020 -380 {}
N 7020 -380 7020 -460 {}
N 7080 -410 7080 -430 {}
C {lab_pin.sym} 7080 -430 0 1 {name=l106 sig_type=std_logic lab=ibias}
N 7080 -380 7130 -380 {}
N 7130 -380 7130 -320 {}
C {lab_pin.sym} 6740 -320 0 0 {name=l107 sig_type=std_logic lab=vss}
N 6740 -320 6860 -320 {}
N 6860 -320 6910 -320 {}
N 6910 -320 7080 -320 {}
N 7080 -320 7130 -320 {}
C {lab_pin.sym} 6740 -460 0 0 {name=l108 sig_type=std_logic lab=enb}
N 6740 -460 6800 -460 {}
N 6800 -460 7020 -460 {}
T {restart guard} 8140 -960 0 0 0.3 0.3 {}
T {With fixed loads the op-amp has a second stable state, both outputs at ground and the input pair starved.} 8140 -930 0 0 0.2 0.2 {}
T {When the CMFB current falls below 0.4 of its balance value, both first-stage nodes are pulled low.} 8140 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8220 -640 0 0 {name=MD1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {quarter copy of M28} 8250 -604 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8480 -640 0 0 {name=MD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {held high in power-down} 8510 -604 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8220 -480 0 0 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.2x ibias threshold} 8190 -470 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8740 -640 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 8770 -604 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8740 -480 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 8770 -444 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 -480 0 0 {name=MD3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outsinks the fixed load} 9030 -444 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9220 -480 0 0 {name=MD4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MD3} 9250 -444 0 0 0.2 0.2 {}
N 8240 -640 8290 -640 {}
N 8290 -640 8290 -760 {}
N 8500 -640 8550 -640 {}
N 8550 -640 8550 -760 {}
N 8760 -640 8810 -640 {}
N 8810 -640 8810 -760 {}
C {lab_pin.sym} 8140 -760 0 0 {name=l109 sig_type=std_logic lab=vdd}
N 8140 -760 8240 -760 {}
N 8240 -760 8290 -760 {}
N 8290 -760 8500 -760 {}
N 8500 -760 8550 -760 {}
N 8550 -760 8760 -760 {}
N 8760 -760 8810 -760 {}
N 8240 -670 8240 -760 {}
N 8500 -670 8500 -760 {}
N 8760 -670 8760 -760 {}
N 8200 -640 8140 -640 {}
C {lab_pin.sym} 8140 -640 0 0 {name=l110 sig_type=std_logic lab=vcmfb}
N 8460 -640 8420 -640 {}
C {lab_pin.sym} 8420 -640 0 0 {name=l111 sig_type=std_logic lab=en}
N 8240 -610 8240 -580 {}
N 8500 -610 8500 -580 {}
N 8240 -580 8500 -580 {}
N 8500 -580 8700 -580 {}
C {lab_wire.sym} 8670 -580 0 0 {name=l112 sig_type=std_logic lab=okcm}
N 8240 -580 8240 -510 {}
N 8200 -480 8140 -480 {}
C {lab_pin.sym} 8140 -480 0 0 {name=l113 sig_type=std_logic lab=ibias}
N 8240 -450 8240 -400 {}
C {lab_pin.sym} 8240 -400 0 0 {name=l114 sig_type=std_logic lab=sncm}
N 8720 -640 8700 -640 {}
N 8700 -640 8700 -580 {}
N 8700 -580 8700 -480 {}
N 8700 -480 8720 -480 {}
N 8760 -610 8760 -560 {}
N 8760 -560 8760 -510 {}
N 8760 -560 8980 -560 {}
N 8980 -560 9200 -560 {}
C {lab_wire.sym} 8900 -560 0 0 {name=l115 sig_type=std_logic lab=lowcm}
N 8980 -560 8980 -480 {}
N 9200 -560 9200 -480 {}
N 9020 -510 9020 -530 {}
C {lab_pin.sym} 9020 -530 0 1 {name=l116 sig_type=std_logic lab=gatep}
N 9240 -510 9240 -530 {}
C {lab_pin.sym} 9240 -530 0 1 {name=l117 sig_type=std_logic lab=gaten}
N 8760 -480 8810 -480 {}
N 8810 -480 8810 -360 {}
N 9020 -480 9070 -480 {}
N 9070 -480 9070 -360 {}
N 9240 -480 9290 -480 {}
N 9290 -480 9290 -360 {}
C {lab_pin.sym} 8660 -360 0 0 {name=l118 sig_type=std_logic lab=vss}
N 8660 -360 8760 -360 {}
N 8760 -360 8810 -360 {}
N 8810 -360 9020 -360 {}
N 9020 -360 9070 -360 {}
N 9070 -360 9240 -360 {}
N 9240 -360 9290 -360 {}
N 8760 -450 8760 -360 {}
N 9020 -450 9020 -360 {}
N 9240 -450 9240 -360 {}
C {lab_pin.sym} 8240 -480 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 8460 -300 0 0 {name=C10 model=cap_cmim w=28u l=46u m=1 spiceprefix=X}
T {2 pF: by hand, MD2 (2 to 4 uA) takes 0.3 to 0.6 us to pull okcm down after release, so the guard fires late and gently} 8490 -290 0 0 0.2 0.2 {}
N 8460 -330 8460 -580 {}
N 8460 -270 8460 -240 {}
C {lab_pin.sym} 8460 -240 0 0 {name=l200 sig_type=std_logic lab=vdd}
