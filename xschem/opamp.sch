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
T {input pair and cascodes} -100 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=midp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {240 um2 gate for low flicker} -100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=midn}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matches M1} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M3 l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=gatep}
C {lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -270 0 1 {name=l11 sig_type=std_logic lab=midp}
C {lab_pin.sym} 20 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {wide, low VDSAT for ss_hot headroom} -100 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M4 l=0.5u w=150u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l13 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 280 -300 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 320 -270 0 1 {name=l15 sig_type=std_logic lab=midn}
C {lab_pin.sym} 320 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matches M3} 200 -240 0 0 0.2 0.2 {}
T {first-stage loads} -100 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M5 l=2u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l17 sig_type=std_logic lab=gatep}
C {lab_pin.sym} -20 -600 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -630 0 1 {name=l19 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 20 -600 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {fixed 4.5x share, nine fingers of M11} -100 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=M6 l=2u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 1 {name=l21 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 280 -600 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 -630 0 1 {name=l23 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 320 -600 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {matches M5} 200 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=R1 w=2u l=6.67u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -930 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -870 0 0 {name=l26 sig_type=std_logic lab=loadp}
T {R3 / 9, cuts load noise} -100 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -900 0 0 {name=R2 w=2u l=6.67u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -930 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -870 0 0 {name=l28 sig_type=std_logic lab=loadn}
T {matches R1} 200 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M7 l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l29 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 580 -600 0 0 {name=l30 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 620 -630 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {CMFB share, 5.5x at balance, sums to 10x} 500 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=M8 l=1u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -570 0 1 {name=l33 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 880 -600 0 0 {name=l34 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 920 -630 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -600 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches M7} 800 -540 0 0 0.2 0.2 {}
T {PMOS bias leg} 1400 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M9 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1480 300 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 330 0 1 {name=l39 sig_type=std_logic lab=snpb}
C {lab_pin.sym} 1520 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {5 uA leg} 1400 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l41 sig_type=std_logic lab=snpb}
C {lab_pin.sym} 1480 600 0 0 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {power-down switch} 1400 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=M11 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -570 0 1 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1480 -600 0 0 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 -630 0 1 {name=l47 sig_type=std_logic lab=pbdeg}
C {lab_pin.sym} 1520 -600 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {bias diode, one finger of M5} 1400 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -900 0 0 {name=R3 w=2u l=60u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -930 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -870 0 0 {name=l50 sig_type=std_logic lab=pbdeg}
T {nine times R1} 1400 -840 0 0 0.2 0.2 {}
T {cascode bias} 1100 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M12 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l51 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1180 -600 0 0 {name=l52 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -630 0 1 {name=l53 sig_type=std_logic lab=casdeg}
C {lab_pin.sym} 1220 -600 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {copy of the pbias leg, 0.5x ibias} 1100 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -900 0 0 {name=R10 w=2u l=60u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -930 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -870 0 0 {name=l202 sig_type=std_logic lab=casdeg}
T {matches R3} 1100 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l55 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1180 -300 0 0 {name=l56 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1220 -270 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 -300 0 1 {name=l58 sig_type=std_logic lab=vss}
T {sets input pair VDS near 0.17 V} 1100 -240 0 0 0.2 0.2 {}
T {tail and reference} 500 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M14 l=1u w=205u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 300 0 0 {name=l60 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 330 0 1 {name=l61 sig_type=std_logic lab=sntail}
C {lab_pin.sym} 620 300 0 1 {name=l62 sig_type=std_logic lab=vss}
T {20.5x, M13 returns 0.5x into the tail} 500 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M15 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l63 sig_type=std_logic lab=sntail}
C {lab_pin.sym} 580 600 0 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 630 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l66 sig_type=std_logic lab=vss}
T {power-down switch} 500 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M16 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l67 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1780 300 0 0 {name=l68 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1820 330 0 1 {name=l69 sig_type=std_logic lab=snbias}
C {lab_pin.sym} 1820 300 0 1 {name=l70 sig_type=std_logic lab=vss}
T {reference diode} 1700 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l71 sig_type=std_logic lab=snbias}
C {lab_pin.sym} 1780 600 0 0 {name=l72 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 630 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l74 sig_type=std_logic lab=vss}
T {copies switch drop of the legs} 1700 660 0 0 0.2 0.2 {}
T {output stage} 2000 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=M18 l=0.3u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -570 0 1 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 -600 0 0 {name=l76 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 2120 -630 0 1 {name=l77 sig_type=std_logic lab=outsrc}
C {lab_pin.sym} 2120 -600 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {0.5x per finger, low VSG for headroom} 2000 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=M19 l=0.3u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -570 0 1 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2380 -600 0 0 {name=l80 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 2420 -630 0 1 {name=l81 sig_type=std_logic lab=outsrc}
C {lab_pin.sym} 2420 -600 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {matches M18} 2300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M20 l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 300 0 0 {name=l84 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 330 0 1 {name=l85 sig_type=std_logic lab=snoutp}
C {lab_pin.sym} 2120 300 0 1 {name=l86 sig_type=std_logic lab=vss}
T {100 uA sink, 10x reference} 2000 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M21 l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2380 300 0 0 {name=l88 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 330 0 1 {name=l89 sig_type=std_logic lab=snoutn}
C {lab_pin.sym} 2420 300 0 1 {name=l90 sig_type=std_logic lab=vss}
T {matches M20} 2300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M22 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l91 sig_type=std_logic lab=snoutp}
C {lab_pin.sym} 2080 600 0 0 {name=l92 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 630 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l94 sig_type=std_logic lab=vss}
T {power-down switch} 2000 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M23 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l95 sig_type=std_logic lab=snoutn}
C {lab_pin.sym} 2380 600 0 0 {name=l96 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 630 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l98 sig_type=std_logic lab=vss}
T {power-down switch} 2300 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -900 0 0 {name=M37 l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -870 0 1 {name=l99 sig_type=std_logic lab=outsrc}
C {lab_pin.sym} 2680 -900 0 0 {name=l100 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 -930 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -900 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {header cuts output leakage in power-down} 2600 -840 0 0 0.2 0.2 {}
T {Miller compensation} 2600 -390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MZ1 l=0.3u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 1 {name=l103 sig_type=std_logic lab=zerop}
C {lab_pin.sym} 2680 -300 0 0 {name=l104 sig_type=std_logic lab=vz}
C {lab_pin.sym} 2720 -330 0 1 {name=l231 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 2720 -300 0 1 {name=l232 sig_type=std_logic lab=gatep}
T {triode, tracks 1/gm of M18} 2600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MZ2 l=0.3u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 1 {name=l105 sig_type=std_logic lab=zeron}
C {lab_pin.sym} 2980 -300 0 0 {name=l106 sig_type=std_logic lab=vz}
C {lab_pin.sym} 3020 -330 0 1 {name=l233 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 3020 -300 0 1 {name=l234 sig_type=std_logic lab=gaten}
T {matches MZ1} 2900 -240 0 0 0.2 0.2 {}
T {At ss_cold the MZ gate runs out of headroom above 10 uA, so an NMOS in parallel takes over as VSG of M18 grows.} 2600 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -300 0 0 {name=MZ3 l=0.2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=l255 sig_type=std_logic lab=zerop}
C {lab_pin.sym} 3280 -300 0 0 {name=l256 sig_type=std_logic lab=en}
C {lab_pin.sym} 3320 -270 0 1 {name=l257 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 3320 -300 0 1 {name=l258 sig_type=std_logic lab=vss}
T {parallel to MZ1} 3200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -300 0 0 {name=MZ4 l=0.2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l259 sig_type=std_logic lab=zeron}
C {lab_pin.sym} 3580 -300 0 0 {name=l260 sig_type=std_logic lab=en}
C {lab_pin.sym} 3620 -270 0 1 {name=l261 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 3620 -300 0 1 {name=l262 sig_type=std_logic lab=vss}
T {matches MZ3} 3500 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 0 0 0 {name=C1 model=cap_cmim w=43u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l107 sig_type=std_logic lab=zerop}
C {lab_pin.sym} 2700 30 0 0 {name=l108 sig_type=std_logic lab=outp}
T {3.6 pF, servo PM at ff_hot} 2600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C2 model=cap_cmim w=43u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l109 sig_type=std_logic lab=zeron}
C {lab_pin.sym} 3000 30 0 0 {name=l110 sig_type=std_logic lab=outn}
T {matches C1} 2900 60 0 0 0.2 0.2 {}
T {output common-mode sense} 3200 -390 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3300 -300 0 0 {name=R6 w=0.5u l=380u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 -330 0 0 {name=l111 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3300 -270 0 0 {name=l112 sig_type=std_logic lab=vcms}
T {200 kohm, light output load} 3200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 -300 0 0 {name=R7 w=0.5u l=380u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -330 0 0 {name=l113 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3600 -270 0 0 {name=l114 sig_type=std_logic lab=vcms}
T {matches R6} 3500 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3300 30 0 0 {name=l116 sig_type=std_logic lab=vcms}
T {1 pF, its zero cancels the sense pole} 3200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l117 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3600 30 0 0 {name=l118 sig_type=std_logic lab=vcms}
T {matches C3} 3500 60 0 0 0.2 0.2 {}
T {CMFB amplifier} 3800 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=M24 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l119 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 3880 0 0 0 {name=l120 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 3920 30 0 1 {name=l121 sig_type=std_logic lab=cmsp}
C {lab_pin.sym} 3920 0 0 1 {name=l122 sig_type=std_logic lab=vss}
T {CM sense pair} 3800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=M25 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l123 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 4180 0 0 0 {name=l124 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4220 30 0 1 {name=l125 sig_type=std_logic lab=cmsn}
C {lab_pin.sym} 4220 0 0 1 {name=l126 sig_type=std_logic lab=vss}
T {matches M24} 4100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 300 0 0 {name=R8 w=0.5u l=6u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 270 0 0 {name=l127 sig_type=std_logic lab=cmsp}
C {lab_pin.sym} 3900 330 0 0 {name=l128 sig_type=std_logic lab=cmtail}
T {6.4 kohm between sources sets CMFB crossover} 3800 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 300 0 0 {name=R9 w=0.5u l=6u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 270 0 0 {name=l129 sig_type=std_logic lab=cmsn}
C {lab_pin.sym} 4200 330 0 0 {name=l130 sig_type=std_logic lab=cmtail}
T {matches R8} 4100 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 600 0 0 {name=M26 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 570 0 1 {name=l131 sig_type=std_logic lab=cmsp}
C {lab_pin.sym} 3880 600 0 0 {name=l132 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3920 630 0 1 {name=l133 sig_type=std_logic lab=sncm}
C {lab_pin.sym} 3920 600 0 1 {name=l134 sig_type=std_logic lab=vss}
T {2x per side, no DC drop in R8 and R9} 3800 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 600 0 0 {name=M38 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l251 sig_type=std_logic lab=cmsn}
C {lab_pin.sym} 4180 600 0 0 {name=l252 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4220 630 0 1 {name=l253 sig_type=std_logic lab=sncm}
C {lab_pin.sym} 4220 600 0 1 {name=l254 sig_type=std_logic lab=vss}
T {matches M26} 4100 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 900 0 0 {name=M27 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 870 0 1 {name=l135 sig_type=std_logic lab=sncm}
C {lab_pin.sym} 3880 900 0 0 {name=l136 sig_type=std_logic lab=en}
C {lab_pin.sym} 3920 930 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 900 0 1 {name=l138 sig_type=std_logic lab=vss}
T {power-down switch} 3800 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -600 0 0 {name=M28 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -570 0 1 {name=l139 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 3880 -600 0 0 {name=l140 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 3920 -630 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 -600 0 1 {name=l142 sig_type=std_logic lab=vdd}
T {diode, 1:2.75 to M7 and M8} 3800 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=M29 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -570 0 1 {name=l143 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 4180 -600 0 0 {name=l144 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 4220 -630 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 -600 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {matches M28} 4100 -540 0 0 0.2 0.2 {}
T {power-down clamps} 4400 -690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -600 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -570 0 1 {name=l147 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 4480 -600 0 0 {name=l148 sig_type=std_logic lab=en}
C {lab_pin.sym} 4520 -630 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4520 -600 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {output PMOS off} 4400 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -600 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -570 0 1 {name=l151 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 4780 -600 0 0 {name=l152 sig_type=std_logic lab=en}
C {lab_pin.sym} 4820 -630 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 -600 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {output PMOS off} 4700 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -600 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -570 0 1 {name=l155 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 5080 -600 0 0 {name=l156 sig_type=std_logic lab=en}
C {lab_pin.sym} 5120 -630 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5120 -600 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {load gate to off rail} 5000 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -600 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -570 0 1 {name=l159 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 5380 -600 0 0 {name=l160 sig_type=std_logic lab=en}
C {lab_pin.sym} 5420 -630 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5420 -600 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {diode gate to off rail} 5300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -600 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5720 -570 0 1 {name=l163 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 5680 -600 0 0 {name=l164 sig_type=std_logic lab=en}
C {lab_pin.sym} 5720 -630 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5720 -600 0 1 {name=l166 sig_type=std_logic lab=vdd}
T {load gate to off rail} 5600 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 300 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 270 0 1 {name=l167 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4480 300 0 0 {name=l168 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4520 330 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4520 300 0 1 {name=l170 sig_type=std_logic lab=vss}
T {cascode gate to off rail} 4400 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 300 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 270 0 1 {name=l171 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4780 300 0 0 {name=l172 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4820 330 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 300 0 1 {name=l174 sig_type=std_logic lab=vss}
T {sink gates to off rail} 4700 360 0 0 0.2 0.2 {}
T {restart guard} 6000 -690 0 0 0.3 0.3 {}
T {With fixed loads the op-amp has a second stable state, both outputs at ground and the input pair starved.} 6000 -1000 0 0 0.2 0.2 {}
T {When the CMFB current falls below 0.4 of its balance value, both first-stage nodes are pulled low.} 6000 -970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -600 0 0 {name=MD1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 -570 0 1 {name=l203 sig_type=std_logic lab=okcm}
C {lab_pin.sym} 6080 -600 0 0 {name=l204 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 6120 -630 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6120 -600 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {quarter copy of M28} 6000 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 -300 0 0 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 -330 0 1 {name=l207 sig_type=std_logic lab=okcm}
C {lab_pin.sym} 6080 -300 0 0 {name=l208 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 6120 -270 0 1 {name=l209 sig_type=std_logic lab=sncm}
C {lab_pin.sym} 6120 -300 0 1 {name=l210 sig_type=std_logic lab=vss}
T {0.2x ibias threshold} 6000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -600 0 0 {name=MD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -570 0 1 {name=l211 sig_type=std_logic lab=okcm}
C {lab_pin.sym} 6380 -600 0 0 {name=l212 sig_type=std_logic lab=en}
C {lab_pin.sym} 6420 -630 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6420 -600 0 1 {name=l214 sig_type=std_logic lab=vdd}
T {held high in power-down} 6300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 -600 0 0 {name=MD7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 -570 0 1 {name=l215 sig_type=std_logic lab=lowcm}
C {lab_pin.sym} 6680 -600 0 0 {name=l216 sig_type=std_logic lab=okcm}
C {lab_pin.sym} 6720 -630 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6720 -600 0 1 {name=l218 sig_type=std_logic lab=vdd}
T {inverter} 6600 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 -300 0 0 {name=MD8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -330 0 1 {name=l219 sig_type=std_logic lab=lowcm}
C {lab_pin.sym} 6680 -300 0 0 {name=l220 sig_type=std_logic lab=okcm}
C {lab_pin.sym} 6720 -270 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6720 -300 0 1 {name=l222 sig_type=std_logic lab=vss}
T {inverter} 6600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 -300 0 0 {name=MD3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -330 0 1 {name=l223 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 6980 -300 0 0 {name=l224 sig_type=std_logic lab=lowcm}
C {lab_pin.sym} 7020 -270 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7020 -300 0 1 {name=l226 sig_type=std_logic lab=vss}
T {outsinks the fixed load} 6900 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7300 -300 0 0 {name=MD4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -330 0 1 {name=l227 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 7280 -300 0 0 {name=l228 sig_type=std_logic lab=lowcm}
C {lab_pin.sym} 7320 -270 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7320 -300 0 1 {name=l230 sig_type=std_logic lab=vss}
T {matches MD3} 7200 -240 0 0 0.2 0.2 {}
T {estimated wire loads} 4400 810 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4500 900 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4500 870 0 0 {name=l175 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 4500 930 0 0 {name=l176 sig_type=std_logic lab=vss}
T {first-stage node wiring} 4400 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4800 900 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4800 870 0 0 {name=l177 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 4800 930 0 0 {name=l178 sig_type=std_logic lab=vss}
T {first-stage node wiring} 4700 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5100 900 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 5100 870 0 0 {name=l179 sig_type=std_logic lab=outp}
C {lab_pin.sym} 5100 930 0 0 {name=l180 sig_type=std_logic lab=vss}
T {output wiring} 5000 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5400 900 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 5400 870 0 0 {name=l181 sig_type=std_logic lab=outn}
C {lab_pin.sym} 5400 930 0 0 {name=l182 sig_type=std_logic lab=vss}
T {output wiring} 5300 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5700 900 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 5700 870 0 0 {name=l183 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 5700 930 0 0 {name=l184 sig_type=std_logic lab=vss}
T {CMFB gate line} 5600 960 0 0 0.2 0.2 {}
T {nulling gate replica} 2600 810 0 0 0.3 0.3 {}
T {MB, MZ1 and MZ2 sit in wells tied to their sources, so their thresholds match and the replica gains headroom.} 2600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 900 0 0 {name=MA l=0.3u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 930 0 1 {name=l235 sig_type=std_logic lab=za}
C {lab_pin.sym} 2680 900 0 0 {name=l236 sig_type=std_logic lab=za}
C {lab_pin.sym} 2720 870 0 1 {name=l237 sig_type=std_logic lab=outsrc}
C {lab_pin.sym} 2720 900 0 1 {name=l238 sig_type=std_logic lab=vdd}
T {one finger of M18 at its density} 2600 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MB l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 930 0 1 {name=l239 sig_type=std_logic lab=vz}
C {lab_pin.sym} 2980 900 0 0 {name=l240 sig_type=std_logic lab=vz}
C {lab_pin.sym} 3020 870 0 1 {name=l241 sig_type=std_logic lab=za}
C {lab_pin.sym} 3020 900 0 1 {name=l242 sig_type=std_logic lab=za}
T {one MZ1 finger, sets its overdrive} 2900 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 900 0 0 {name=MR l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 870 0 1 {name=l243 sig_type=std_logic lab=vz}
C {lab_pin.sym} 3280 900 0 0 {name=l244 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3320 930 0 1 {name=l245 sig_type=std_logic lab=snz}
C {lab_pin.sym} 3320 900 0 1 {name=l246 sig_type=std_logic lab=vss}
T {0.5x ibias} 3200 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 900 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 870 0 1 {name=l247 sig_type=std_logic lab=snz}
C {lab_pin.sym} 3580 900 0 0 {name=l248 sig_type=std_logic lab=en}
C {lab_pin.sym} 3620 930 0 1 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 900 0 1 {name=l250 sig_type=std_logic lab=vss}
T {power-down switch} 3500 960 0 0 0.2 0.2 {}
