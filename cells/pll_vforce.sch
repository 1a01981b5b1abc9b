v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 120 0 0 {name=p4 lab=frc_mid}
C {ipin.sym} -300 160 0 0 {name=p5 lab=frc_lo}
C {ipin.sym} -300 200 0 0 {name=p6 lab=frc_hi}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vctrl}
T {LADDER CURRENT} 0 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input diode, 10 uA (2 I_u)} 60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 w=12u l=2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vlo}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {six units, I_lad = 60 uA out of V_lo} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=pr}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {one unit for the PMOS side} 900 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 w=10u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=pr}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=pr}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {PMOS unit, 10 uA} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M5 w=60u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l17 lab=vhi}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=pr}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {six units, I_lad = 60 uA into V_hi} 1740 45 0 0 0.2 0.2 {}
T {LADDER AND DIVIDER} 0 310 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=R1 w=2e-6 l=18.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 390 0 1 {name=l21 lab=vhi}
C {lab_pin.sym} 0 450 0 1 {name=l22 lab=vmid}
T {R_lad 2.5 kohm, 0.30 V span at typical} 60 465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 420 0 0 {name=R2 w=2e-6 l=18.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 390 0 1 {name=l23 lab=vmid}
C {lab_pin.sym} 420 450 0 1 {name=l24 lab=vlo}
T {R_lad, same geometry as R1} 480 465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 420 0 0 {name=R3 w=0.5e-6 l=57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 390 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 840 450 0 1 {name=l26 lab=vref}
T {29 kohm, 20 uA divider} 900 465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 420 0 0 {name=R4 w=0.5e-6 l=57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 390 0 1 {name=l27 lab=vref}
C {lab_pin.sym} 1260 450 0 1 {name=l28 lab=vss}
T {same as R3, V_mid = vdd/2} 1320 465 0 0 0.2 0.2 {}
T {MID-RAIL BUFFER} 0 730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M6 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l29 lab=tail}
C {lab_pin.sym} -20 840 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 20 870 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l32 lab=vss}
T {tail, one unit} 60 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 840 0 0 {name=M7 w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=l33 lab=x1}
C {lab_pin.sym} 400 840 0 0 {name=l34 lab=vmid}
C {lab_pin.sym} 440 870 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 440 840 0 1 {name=l36 lab=vss}
T {NMOS pair, room for the tail at 0.57 V} 480 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 840 0 0 {name=M8 w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 820 840 0 0 {name=l38 lab=vref}
C {lab_pin.sym} 860 870 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 860 840 0 1 {name=l40 lab=vss}
T {as M7} 900 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 840 0 0 {name=M9 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 870 0 1 {name=l41 lab=x1}
C {lab_pin.sym} 1240 840 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 1280 810 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1280 840 0 1 {name=l44 lab=vdd}
T {load, 5 uA} 1320 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 840 0 0 {name=M10 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l45 lab=x2}
C {lab_pin.sym} 1660 840 0 0 {name=l46 lab=x1}
C {lab_pin.sym} 1700 810 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1700 840 0 1 {name=l48 lab=vdd}
T {load, 5 uA} 1740 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M11 w=16u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l49 lab=vmid}
C {lab_pin.sym} -20 1100 0 0 {name=l50 lab=x2}
C {lab_pin.sym} 20 1070 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l52 lab=vdd}
T {same density as M10, 40 uA} 60 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=M12 w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l53 lab=vmid}
C {lab_pin.sym} 400 1100 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 440 1130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 1100 0 1 {name=l56 lab=vss}
T {four units, sinks 40 uA} 480 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1100 0 0 {name=R5 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1070 0 1 {name=l57 lab=x2}
C {lab_pin.sym} 840 1130 0 1 {name=l58 lab=xz}
T {2.7 kohm nulling resistor} 900 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1100 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l59 lab=xz}
C {lab_pin.sym} 1260 1130 0 1 {name=l60 lab=vmid}
T {0.6 pF, 66 deg margin with the loop filter} 1320 1145 0 0 0.2 0.2 {}
T {GATE MID} 0 1410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1520 0 0 {name=M13 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l61 lab=frcb_mid}
C {lab_pin.sym} -20 1520 0 0 {name=l62 lab=frc_mid}
C {lab_pin.sym} 20 1490 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 1520 0 1 {name=l64 lab=vdd}
T {complement of the control} 60 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1520 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1490 0 1 {name=l65 lab=frcb_mid}
C {lab_pin.sym} 400 1520 0 0 {name=l66 lab=frc_mid}
C {lab_pin.sym} 440 1550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 440 1520 0 1 {name=l68 lab=vss}
T {complement of the control} 480 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1520 0 0 {name=M15 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1490 0 1 {name=l69 lab=vctrl}
C {lab_pin.sym} 820 1520 0 0 {name=l70 lab=frc_mid}
C {lab_pin.sym} 860 1550 0 1 {name=l71 lab=vmid}
C {lab_pin.sym} 860 1520 0 1 {name=l72 lab=vss}
T {both halves work near mid-rail} 900 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1520 0 0 {name=M16 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1550 0 1 {name=l73 lab=vctrl}
C {lab_pin.sym} 1240 1520 0 0 {name=l74 lab=frcb_mid}
C {lab_pin.sym} 1280 1490 0 1 {name=l75 lab=vmid}
C {lab_pin.sym} 1280 1520 0 1 {name=l76 lab=vdd}
T {drain leakage at 105 C sets the width} 1320 1565 0 0 0.2 0.2 {}
T {GATE LO} 0 1830 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1940 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l77 lab=frcb_lo}
C {lab_pin.sym} -20 1940 0 0 {name=l78 lab=frc_lo}
C {lab_pin.sym} 20 1910 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 20 1940 0 1 {name=l80 lab=vdd}
T {complement of the control} 60 1985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1940 0 0 {name=M18 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1910 0 1 {name=l81 lab=frcb_lo}
C {lab_pin.sym} 400 1940 0 0 {name=l82 lab=frc_lo}
C {lab_pin.sym} 440 1970 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 440 1940 0 1 {name=l84 lab=vss}
T {complement of the control} 480 1985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1940 0 0 {name=M19 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1910 0 1 {name=l85 lab=vctrl}
C {lab_pin.sym} 820 1940 0 0 {name=l86 lab=frc_lo}
C {lab_pin.sym} 860 1970 0 1 {name=l87 lab=vlo}
C {lab_pin.sym} 860 1940 0 1 {name=l88 lab=vss}
T {carries V_lo} 900 1985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1940 0 0 {name=M20 w=2u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1970 0 1 {name=l89 lab=vctrl}
C {lab_pin.sym} 1240 1940 0 0 {name=l90 lab=frcb_lo}
C {lab_pin.sym} 1280 1910 0 1 {name=l91 lab=vlo}
C {lab_pin.sym} 1280 1940 0 1 {name=l92 lab=vdd}
T {small, weak at V_lo} 1320 1985 0 0 0.2 0.2 {}
T {GATE HI} 0 2250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2360 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l93 lab=frcb_hi}
C {lab_pin.sym} -20 2360 0 0 {name=l94 lab=frc_hi}
C {lab_pin.sym} 20 2330 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 2360 0 1 {name=l96 lab=vdd}
T {complement of the control} 60 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2360 0 0 {name=M22 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2330 0 1 {name=l97 lab=frcb_hi}
C {lab_pin.sym} 400 2360 0 0 {name=l98 lab=frc_hi}
C {lab_pin.sym} 440 2390 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 440 2360 0 1 {name=l100 lab=vss}
T {complement of the control} 480 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2360 0 0 {name=M23 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2330 0 1 {name=l101 lab=vctrl}
C {lab_pin.sym} 820 2360 0 0 {name=l102 lab=frc_hi}
C {lab_pin.sym} 860 2390 0 1 {name=l103 lab=vhi}
C {lab_pin.sym} 860 2360 0 1 {name=l104 lab=vss}
T {helps at V_hi near the fast corner} 900 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2360 0 0 {name=M24 w=24u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2390 0 1 {name=l105 lab=vctrl}
C {lab_pin.sym} 1240 2360 0 0 {name=l106 lab=frcb_hi}
C {lab_pin.sym} 1280 2330 0 1 {name=l107 lab=vhi}
C {lab_pin.sym} 1280 2360 0 1 {name=l108 lab=vdd}
T {carries V_hi, wide enough for 5 kohm with R_lad at ss and -40 C} 1320 2405 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} 0 2670 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2780 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2750 0 1 {name=l109 lab=vctrl}
C {lab_pin.sym} 0 2810 0 1 {name=l110 lab=vss}
T {estimate} 60 2825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2780 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 2750 0 1 {name=l111 lab=vmid}
C {lab_pin.sym} 420 2810 0 1 {name=l112 lab=vss}
T {estimate} 480 2825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2780 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 2750 0 1 {name=l113 lab=vhi}
C {lab_pin.sym} 840 2810 0 1 {name=l114 lab=vss}
T {estimate} 900 2825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2780 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 2750 0 1 {name=l115 lab=vlo}
C {lab_pin.sym} 1260 2810 0 1 {name=l116 lab=vss}
T {estimate} 1320 2825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2780 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 2750 0 1 {name=l117 lab=ib}
C {lab_pin.sym} 1680 2810 0 1 {name=l118 lab=vss}
T {estimate} 1740 2825 0 0 0.2 0.2 {}
