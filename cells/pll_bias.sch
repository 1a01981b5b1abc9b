v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=pd}
C {opin.sym} -300 120 0 0 {name=p4 lab=ib_cp}
C {opin.sym} -300 160 0 0 {name=p5 lab=ib_vf}
C {opin.sym} -300 200 0 0 {name=p6 lab=ib_div}
C {opin.sym} -300 240 0 0 {name=p7 lab=ib_osc}
T {BETA MULTIPLIER} 0 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {strong inversion, so I R follows 1/(mu R), M2 still saturated at 1.14 V} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 w=16u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=nr}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {four units of M1 (K = 4)} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1 w=1e-6 l=47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l9 lab=nr}
C {lab_pin.sym} 840 30 0 1 {name=l10 lab=vss}
T {12 kohm, 10 uA a branch at typical} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M3 w=10u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l11 lab=ng}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=vdd}
T {mirror unit, long for matching} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M4 w=10u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l15 lab=pg}
C {lab_pin.sym} 1660 0 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l18 lab=vdd}
T {mirror unit} 1740 45 0 0 0.2 0.2 {}
T {OUTPUT MIRRORS} 0 310 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=M5 w=10u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l19 lab=ib_cp}
C {lab_pin.sym} -20 420 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 20 390 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=l22 lab=vdd}
T {one unit, 10 uA} 60 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 420 0 0 {name=M6 w=10u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=l23 lab=ib_vf}
C {lab_pin.sym} 400 420 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 440 390 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 440 420 0 1 {name=l26 lab=vdd}
T {one unit, 10 uA} 480 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 420 0 0 {name=M7 w=100u l=2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l27 lab=ib_div}
C {lab_pin.sym} 820 420 0 0 {name=l28 lab=pg}
C {lab_pin.sym} 860 390 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 860 420 0 1 {name=l30 lab=vdd}
T {ten units, 100 uA} 900 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 420 0 0 {name=M8 w=10u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l31 lab=no}
C {lab_pin.sym} 1240 420 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 1280 390 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1280 420 0 1 {name=l34 lab=vdd}
T {one unit into the sink reference} 1320 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 420 0 0 {name=M9 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 390 0 1 {name=l35 lab=no}
C {lab_pin.sym} 1660 420 0 0 {name=l36 lab=no}
C {lab_pin.sym} 1700 450 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1700 420 0 1 {name=l38 lab=vss}
T {sink reference, low overdrive} 1740 465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M10 w=40u l=2u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l39 lab=ib_osc}
C {lab_pin.sym} -20 680 0 0 {name=l40 lab=no}
C {lab_pin.sym} 20 710 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 680 0 1 {name=l42 lab=vss}
T {ten times M9, 100 uA} 60 725 0 0 0.2 0.2 {}
T {START-UP} 0 990 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M11 w=0.3u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l43 lab=st}
C {lab_pin.sym} -20 1100 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 20 1070 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l46 lab=vdd}
T {weak pull-up, under 1 uA once running} 60 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=M12 w=8u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l47 lab=st}
C {lab_pin.sym} 400 1100 0 0 {name=l48 lab=ng}
C {lab_pin.sym} 440 1130 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 440 1100 0 1 {name=l50 lab=vss}
T {overpowers M11 well before ng settles} 480 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=M13 w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l51 lab=pg}
C {lab_pin.sym} 820 1100 0 0 {name=l52 lab=st}
C {lab_pin.sym} 860 1130 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 860 1100 0 1 {name=l54 lab=vss}
T {weak kick, no overshoot at restart} 900 1145 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 1410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1520 0 0 {name=M14 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l55 lab=pdb}
C {lab_pin.sym} -20 1520 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 20 1490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1520 0 1 {name=l58 lab=vdd}
T {logic inverter} 60 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1520 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1490 0 1 {name=l59 lab=pdb}
C {lab_pin.sym} 400 1520 0 0 {name=l60 lab=pd}
C {lab_pin.sym} 440 1550 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 440 1520 0 1 {name=l62 lab=vss}
T {logic inverter} 480 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1520 0 0 {name=M16 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1550 0 1 {name=l63 lab=pg}
C {lab_pin.sym} 820 1520 0 0 {name=l64 lab=pdb}
C {lab_pin.sym} 860 1490 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 860 1520 0 1 {name=l66 lab=vdd}
T {turns every PMOS mirror off} 900 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1520 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1490 0 1 {name=l67 lab=ng}
C {lab_pin.sym} 1240 1520 0 0 {name=l68 lab=pd}
C {lab_pin.sym} 1280 1550 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1280 1520 0 1 {name=l70 lab=vss}
T {holds the core off} 1320 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1520 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1490 0 1 {name=l71 lab=no}
C {lab_pin.sym} 1660 1520 0 0 {name=l72 lab=pd}
C {lab_pin.sym} 1700 1550 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1700 1520 0 1 {name=l74 lab=vss}
T {turns the sink off} 1740 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1780 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l75 lab=st}
C {lab_pin.sym} -20 1780 0 0 {name=l76 lab=pd}
C {lab_pin.sym} 20 1810 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 1780 0 1 {name=l78 lab=vss}
T {no kick while pd is high} 60 1825 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 2090 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l79 lab=pg}
C {lab_pin.sym} 0 2230 0 1 {name=l80 lab=vss}
T {estimate, gate line across 15 PMOS} 60 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l81 lab=ng}
C {lab_pin.sym} 420 2230 0 1 {name=l82 lab=vss}
T {estimate} 480 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 2170 0 1 {name=l83 lab=no}
C {lab_pin.sym} 840 2230 0 1 {name=l84 lab=vss}
T {estimate} 900 2245 0 0 0.2 0.2 {}
