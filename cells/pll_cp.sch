v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p4 lab=cp_en}
C {ipin.sym} -400 160 0 0 {name=p5 lab=up}
C {ipin.sym} -400 200 0 0 {name=p6 lab=upb}
C {ipin.sym} -400 240 0 0 {name=p7 lab=dn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=dnb}
C {ipin.sym} -400 320 0 0 {name=p9 lab=icp4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=icp3}
C {ipin.sym} -400 400 0 0 {name=p11 lab=icp2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=icp1}
C {ipin.sym} -400 480 0 0 {name=p13 lab=icp0}
C {iopin.sym} -400 520 0 0 {name=p14 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode, 2 unit fingers of 1u/2u, 5 uA each} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {fixed 5 I_u, long fingers so the drain voltage barely matters} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l9 lab=t0}
C {lab_pin.sym} 420 190 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 160 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 420 160 0 0 {name=l12 lab=vss}
T {bit 0, 1 I_u} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=M4 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l13 lab=t1}
C {lab_pin.sym} 420 350 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 380 320 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 420 320 0 0 {name=l16 lab=vss}
T {bit 1, 2 I_u} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M5 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l17 lab=t2}
C {lab_pin.sym} 420 510 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 380 480 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 420 480 0 0 {name=l20 lab=vss}
T {bit 2, 4 I_u} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=M6 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l21 lab=t3}
C {lab_pin.sym} 420 670 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 380 640 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 420 640 0 0 {name=l24 lab=vss}
T {bit 3, 8 I_u} 460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M7 l=2u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l25 lab=t4}
C {lab_pin.sym} 420 830 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 420 800 0 0 {name=l28 lab=vss}
T {bit 4, 16 I_u} 460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 420 990 0 0 {name=l30 lab=t0}
C {lab_pin.sym} 380 960 0 0 {name=l31 lab=icp0}
C {lab_pin.sym} 420 960 0 0 {name=l32 lab=vss}
T {switch to the reference} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 420 1150 0 0 {name=l34 lab=t1}
C {lab_pin.sym} 380 1120 0 0 {name=l35 lab=icp1}
C {lab_pin.sym} 420 1120 0 0 {name=l36 lab=vss}
T {switch to the reference} 460 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1250 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} 420 1310 0 0 {name=l38 lab=t2}
C {lab_pin.sym} 380 1280 0 0 {name=l39 lab=icp2}
C {lab_pin.sym} 420 1280 0 0 {name=l40 lab=vss}
T {switch to the reference} 460 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1440 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1410 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 420 1470 0 0 {name=l42 lab=t3}
C {lab_pin.sym} 380 1440 0 0 {name=l43 lab=icp3}
C {lab_pin.sym} 420 1440 0 0 {name=l44 lab=vss}
T {switch to the reference, 40 uA} 460 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=M12 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 420 1630 0 0 {name=l46 lab=t4}
C {lab_pin.sym} 380 1600 0 0 {name=l47 lab=icp4}
C {lab_pin.sym} 420 1600 0 0 {name=l48 lab=vss}
T {switch to the reference, 80 uA} 460 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1760 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1730 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 420 1790 0 0 {name=l50 lab=t0}
C {lab_pin.sym} 380 1760 0 0 {name=l51 lab=icp0}
C {lab_pin.sym} 420 1760 0 0 {name=l52 lab=vdd}
T {steers an unused bit to vdd} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1920 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1890 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 420 1950 0 0 {name=l54 lab=t1}
C {lab_pin.sym} 380 1920 0 0 {name=l55 lab=icp1}
C {lab_pin.sym} 420 1920 0 0 {name=l56 lab=vdd}
T {steers an unused bit to vdd} 460 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2080 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 420 2110 0 0 {name=l58 lab=t2}
C {lab_pin.sym} 380 2080 0 0 {name=l59 lab=icp2}
C {lab_pin.sym} 420 2080 0 0 {name=l60 lab=vdd}
T {steers an unused bit to vdd} 460 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2240 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2210 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 420 2270 0 0 {name=l62 lab=t3}
C {lab_pin.sym} 380 2240 0 0 {name=l63 lab=icp3}
C {lab_pin.sym} 420 2240 0 0 {name=l64 lab=vdd}
T {steers an unused bit to vdd} 460 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=M17 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 420 2430 0 0 {name=l66 lab=t4}
C {lab_pin.sym} 380 2400 0 0 {name=l67 lab=icp4}
C {lab_pin.sym} 420 2400 0 0 {name=l68 lab=vdd}
T {steers an unused bit to vdd} 460 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M18 l=0.5u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l70 lab=pr1}
C {lab_pin.sym} 780 0 0 0 {name=l71 lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l72 lab=vdd}
T {UP reference, same as M24} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=M19 l=0.2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l73 lab=pr1}
C {lab_pin.sym} 820 190 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 780 160 0 0 {name=l75 lab=vcp}
C {lab_pin.sym} 820 160 0 0 {name=l76 lab=vdd}
T {same as M25, so M18 and M24 see equal drains} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M20 l=0.5u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 820 350 0 0 {name=l78 lab=pd1}
C {lab_pin.sym} 780 320 0 0 {name=l79 lab=vbp}
C {lab_pin.sym} 820 320 0 0 {name=l80 lab=vdd}
T {copy of the reference for DN} 860 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=M21 l=0.2u w=55u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 0 {name=l81 lab=pd1}
C {lab_pin.sym} 820 510 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 780 480 0 0 {name=l83 lab=vcp}
C {lab_pin.sym} 820 480 0 0 {name=l84 lab=vdd}
T {55u, narrower than M25, so M20 gets a lower Vsd that trims I_dn to centre the lock window at code 0} 860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=M22 l=1.25u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l85 lab=nr1}
C {lab_pin.sym} 820 670 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 780 640 0 0 {name=l87 lab=vbn}
C {lab_pin.sym} 820 640 0 0 {name=l88 lab=vss}
T {DN reference, same as M28} 860 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M23 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 820 830 0 0 {name=l90 lab=nr1}
C {lab_pin.sym} 780 800 0 0 {name=l91 lab=vcn}
C {lab_pin.sym} 820 800 0 0 {name=l92 lab=vss}
T {same as M29} 860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M32 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l94 lab=vcn}
C {lab_pin.sym} 1180 0 0 0 {name=l95 lab=vbp}
C {lab_pin.sym} 1220 0 0 0 {name=l96 lab=vdd}
T {1/8 of the pump current, so vcn tracks the code} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=M33 l=0.2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l97 lab=vcn}
C {lab_pin.sym} 1220 190 0 0 {name=l98 lab=vcs}
C {lab_pin.sym} 1180 160 0 0 {name=l99 lab=vcn}
C {lab_pin.sym} 1220 160 0 0 {name=l100 lab=vss}
T {same current density as the DN cascodes} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=M59 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l101 lab=vcs}
C {lab_pin.sym} 1220 350 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1180 320 0 0 {name=l103 lab=vcn}
C {lab_pin.sym} 1220 320 0 0 {name=l104 lab=vss}
T {in triode, its drop is the DN source headroom} 1260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M34 l=1.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l105 lab=vcp}
C {lab_pin.sym} 1220 510 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1180 480 0 0 {name=l107 lab=vbn}
C {lab_pin.sym} 1220 480 0 0 {name=l108 lab=vss}
T {1/8 of the pump current, so vcp tracks the code, same length as M22} 1260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=M35 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1220 670 0 0 {name=l110 lab=vcp}
C {lab_pin.sym} 1180 640 0 0 {name=l111 lab=vcp}
C {lab_pin.sym} 1220 640 0 0 {name=l112 lab=vdd}
T {weak diode puts M24 about 0.15 V from vdd} 1260 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M24 l=0.5u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l114 lab=u1}
C {lab_pin.sym} 1580 0 0 0 {name=l115 lab=vbp}
C {lab_pin.sym} 1620 0 0 0 {name=l116 lab=vdd}
T {UP source, 240u/0.5u for a Vdsat near 0.18 V at 280 uA} 1660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 160 0 0 {name=M25 l=0.2u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 0 {name=l117 lab=u1}
C {lab_pin.sym} 1620 190 0 0 {name=l118 lab=xu}
C {lab_pin.sym} 1580 160 0 0 {name=l119 lab=vcp}
C {lab_pin.sym} 1620 160 0 0 {name=l120 lab=vdd}
T {UP cascode, short and wide for headroom} 1660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 320 0 0 {name=M26 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l121 lab=xu}
C {lab_pin.sym} 1620 350 0 0 {name=l122 lab=out}
C {lab_pin.sym} 1580 320 0 0 {name=l123 lab=upon}
C {lab_pin.sym} 1620 320 0 0 {name=l124 lab=vdd}
T {UP switch, 8u. A wider pair added up to 10 ps of static phase error in mismatch samples} 1660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=M27 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l125 lab=xu}
C {lab_pin.sym} 1620 510 0 0 {name=l126 lab=dump}
C {lab_pin.sym} 1580 480 0 0 {name=l127 lab=upoff}
C {lab_pin.sym} 1620 480 0 0 {name=l128 lab=vdd}
T {matches M26 so xu stays put when steered} 1660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=M28 l=1.25u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 0 {name=l129 lab=d1}
C {lab_pin.sym} 1620 670 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1580 640 0 0 {name=l131 lab=vbn}
C {lab_pin.sym} 1620 640 0 0 {name=l132 lab=vss}
T {DN source, 80u/1.25u, long so that its drain barely moves the current near 0.35 V} 1660 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M29 l=0.2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l133 lab=xd}
C {lab_pin.sym} 1620 830 0 0 {name=l134 lab=d1}
C {lab_pin.sym} 1580 800 0 0 {name=l135 lab=vcn}
C {lab_pin.sym} 1620 800 0 0 {name=l136 lab=vss}
T {DN cascode, short and wide for headroom} 1660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l137 lab=out}
C {lab_pin.sym} 1620 990 0 0 {name=l138 lab=xd}
C {lab_pin.sym} 1580 960 0 0 {name=l139 lab=dnon}
C {lab_pin.sym} 1620 960 0 0 {name=l140 lab=vss}
T {DN switch, 4u} 1660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1120 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1090 0 0 {name=l141 lab=dump}
C {lab_pin.sym} 1620 1150 0 0 {name=l142 lab=xd}
C {lab_pin.sym} 1580 1120 0 0 {name=l143 lab=dnoff}
C {lab_pin.sym} 1620 1120 0 0 {name=l144 lab=vss}
T {matches M30} 1660 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l146 lab=enb}
C {lab_pin.sym} 1980 0 0 0 {name=l147 lab=cp_en}
C {lab_pin.sym} 2020 0 0 0 {name=l148 lab=vdd}
T {cp_en inverter, minimum} 2060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 0 {name=l149 lab=enb}
C {lab_pin.sym} 2020 190 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1980 160 0 0 {name=l151 lab=cp_en}
C {lab_pin.sym} 2020 160 0 0 {name=l152 lab=vss}
T {cp_en inverter, minimum} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=M38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2020 350 0 0 {name=l154 lab=upon}
C {lab_pin.sym} 1980 320 0 0 {name=l155 lab=up}
C {lab_pin.sym} 2020 320 0 0 {name=l156 lab=vdd}
T {NAND up cp_en, 4u pull-up turns the UP switch off within 35 ps} 2060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 480 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2020 510 0 0 {name=l158 lab=upon}
C {lab_pin.sym} 1980 480 0 0 {name=l159 lab=cp_en}
C {lab_pin.sym} 2020 480 0 0 {name=l160 lab=vdd}
T {static enable, pulls up only with cp_en low} 2060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 640 0 0 {name=M40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 610 0 0 {name=l161 lab=upon}
C {lab_pin.sym} 2020 670 0 0 {name=l162 lab=g1}
C {lab_pin.sym} 1980 640 0 0 {name=l163 lab=up}
C {lab_pin.sym} 2020 640 0 0 {name=l164 lab=vss}
T {NAND, 4u series pull-down with M41 turns the UP switch on} 2060 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M41 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l165 lab=g1}
C {lab_pin.sym} 2020 830 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l167 lab=cp_en}
C {lab_pin.sym} 2020 800 0 0 {name=l168 lab=vss}
T {static enable, wide so the stack acts as M40 alone} 2060 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 960 0 0 {name=M42 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2020 990 0 0 {name=l170 lab=g2}
C {lab_pin.sym} 1980 960 0 0 {name=l171 lab=enb}
C {lab_pin.sym} 2020 960 0 0 {name=l172 lab=vdd}
T {NOR upb enb, static series pull-up, wide so M43 sets the edge} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1120 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 0 {name=l173 lab=g2}
C {lab_pin.sym} 2020 1150 0 0 {name=l174 lab=upoff}
C {lab_pin.sym} 1980 1120 0 0 {name=l175 lab=upb}
C {lab_pin.sym} 2020 1120 0 0 {name=l176 lab=vdd}
T {2u holds the dump on until the UP switch is on, because upb leads up by about 25 ps} 2060 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1280 0 0 {name=M44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 0 {name=l177 lab=upoff}
C {lab_pin.sym} 2020 1310 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1980 1280 0 0 {name=l179 lab=upb}
C {lab_pin.sym} 2020 1280 0 0 {name=l180 lab=vss}
T {NOR, 2u pull-down turns the dump on} 2060 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1440 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 0 {name=l181 lab=upoff}
C {lab_pin.sym} 2020 1470 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1980 1440 0 0 {name=l183 lab=enb}
C {lab_pin.sym} 2020 1440 0 0 {name=l184 lab=vss}
T {NOR, static enable} 2060 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=M46 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 2020 1630 0 0 {name=l186 lab=g3}
C {lab_pin.sym} 1980 1600 0 0 {name=l187 lab=enb}
C {lab_pin.sym} 2020 1600 0 0 {name=l188 lab=vdd}
T {NOR dnb enb, static series pull-up, wide so M47 sets the edge} 2060 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1760 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1730 0 0 {name=l189 lab=g3}
C {lab_pin.sym} 2020 1790 0 0 {name=l190 lab=dnon}
C {lab_pin.sym} 1980 1760 0 0 {name=l191 lab=dnb}
C {lab_pin.sym} 2020 1760 0 0 {name=l192 lab=vdd}
T {NOR, 4u series pull-up turns the DN switch on slowly enough that xd stays flat across the window at ss, -40 C} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1920 0 0 {name=M48 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1890 0 0 {name=l193 lab=dnon}
C {lab_pin.sym} 2020 1950 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1980 1920 0 0 {name=l195 lab=dnb}
C {lab_pin.sym} 2020 1920 0 0 {name=l196 lab=vss}
T {1.5u turns the DN switch off about as the dump turns on, because dnb leads dn} 2060 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2080 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 0 {name=l197 lab=dnon}
C {lab_pin.sym} 2020 2110 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1980 2080 0 0 {name=l199 lab=enb}
C {lab_pin.sym} 2020 2080 0 0 {name=l200 lab=vss}
T {NOR, static enable} 2060 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2240 0 0 {name=M50 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2210 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2020 2270 0 0 {name=l202 lab=dnoff}
C {lab_pin.sym} 1980 2240 0 0 {name=l203 lab=dn}
C {lab_pin.sym} 2020 2240 0 0 {name=l204 lab=vdd}
T {NAND dn cp_en, 6u pull-up turns the dump on as the DN switch turns off} 2060 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 2020 2430 0 0 {name=l206 lab=dnoff}
C {lab_pin.sym} 1980 2400 0 0 {name=l207 lab=cp_en}
C {lab_pin.sym} 2020 2400 0 0 {name=l208 lab=vdd}
T {NAND, static enable} 2060 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2560 0 0 {name=M52 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2530 0 0 {name=l209 lab=dnoff}
C {lab_pin.sym} 2020 2590 0 0 {name=l210 lab=g4}
C {lab_pin.sym} 1980 2560 0 0 {name=l211 lab=dn}
C {lab_pin.sym} 2020 2560 0 0 {name=l212 lab=vss}
T {NAND, 4u series pull-down with M53 turns the dump off} 2060 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2720 0 0 {name=M53 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2690 0 0 {name=l213 lab=g4}
C {lab_pin.sym} 2020 2750 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1980 2720 0 0 {name=l215 lab=cp_en}
C {lab_pin.sym} 2020 2720 0 0 {name=l216 lab=vss}
T {static enable, wide so the stack acts as M52 alone} 2060 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 0 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l237 lab=dump}
C {lab_pin.sym} 4400 30 0 0 {name=l238 lab=vss}
T {holds dump through the switching edges} 4440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l239 lab=out}
C {lab_pin.sym} 2800 30 0 0 {name=l240 lab=vss}
T {estimated wire load} 2840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 120 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 90 0 0 {name=l241 lab=dump}
C {lab_pin.sym} 2800 150 0 0 {name=l242 lab=vss}
T {estimated wire load} 2840 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 240 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 210 0 0 {name=l243 lab=xu}
C {lab_pin.sym} 2800 270 0 0 {name=l244 lab=vss}
T {estimated wire load} 2840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 360 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 330 0 0 {name=l245 lab=xd}
C {lab_pin.sym} 2800 390 0 0 {name=l246 lab=vss}
T {estimated wire load} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 480 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 450 0 0 {name=l247 lab=upon}
C {lab_pin.sym} 2800 510 0 0 {name=l248 lab=vss}
T {estimated wire load} 2840 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 600 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l249 lab=upoff}
C {lab_pin.sym} 2800 630 0 0 {name=l250 lab=vss}
T {estimated wire load} 2840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 720 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 690 0 0 {name=l251 lab=dnon}
C {lab_pin.sym} 2800 750 0 0 {name=l252 lab=vss}
T {estimated wire load} 2840 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 840 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 810 0 0 {name=l253 lab=dnoff}
C {lab_pin.sym} 2800 870 0 0 {name=l254 lab=vss}
T {estimated wire load} 2840 820 0 0 0.2 0.2 {}
T {WIRE LOADS} 2760 -120 0 0 0.4 0.4 {}
T {BIAS} -40 -120 0 0 0.4 0.4 {}
T {TRIM} 360 -120 0 0 0.4 0.4 {}
T {MIRROR} 760 -120 0 0 0.4 0.4 {}
T {CASCODE} 1160 -120 0 0 0.4 0.4 {}
T {PUMP} 1560 -120 0 0 0.4 0.4 {}
T {LOGIC} 1960 -120 0 0 0.4 0.4 {}
T {BUFFER} 2360 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1200 840 0 0 {name=C10 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 810 0 0 {name=l255 lab=vcp}
C {lab_pin.sym} 1200 870 0 0 {name=l256 lab=vdd}
T {1 pF to vdd holds vcp within 4 mV as the drain of the 80u UP cascode steps} 1240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C11 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l257 lab=vcn}
C {lab_pin.sym} 1200 1030 0 0 {name=l258 lab=vss}
T {1 pF to vss holds vcn the same way. Both are back within 0.2 mV 1 ns after an edge, without ringing} 1240 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M54 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l1001 lab=topl}
C {lab_pin.sym} 2420 30 0 0 {name=l1002 lab=ntail}
C {lab_pin.sym} 2380 0 0 0 {name=l1003 lab=dump}
C {lab_pin.sym} 2420 0 0 0 {name=l1004 lab=vss}
T {NMOS input on dump, 40 um2 for offset and flicker, works at the top of the range} 2460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=M55 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 130 0 0 {name=l1005 lab=topr}
C {lab_pin.sym} 2420 190 0 0 {name=l1006 lab=ntail}
C {lab_pin.sym} 2380 160 0 0 {name=l1007 lab=out}
C {lab_pin.sym} 2420 160 0 0 {name=l1008 lab=vss}
T {NMOS input on out, as M54} 2460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=M58 l=1.25u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 290 0 0 {name=l1009 lab=ntail}
C {lab_pin.sym} 2420 350 0 0 {name=l1010 lab=vss}
C {lab_pin.sym} 2380 320 0 0 {name=l1011 lab=vbn}
C {lab_pin.sym} 2420 320 0 0 {name=l1012 lab=vss}
T {NMOS tail, I_cp/4 from vbn, same length as M28} 2460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 480 0 0 {name=M60 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 450 0 0 {name=l1013 lab=ptail}
C {lab_pin.sym} 2420 510 0 0 {name=l1014 lab=botl}
C {lab_pin.sym} 2380 480 0 0 {name=l1015 lab=dump}
C {lab_pin.sym} 2420 480 0 0 {name=l1016 lab=vdd}
T {PMOS input on dump, as M54, works at the bottom of the range} 2460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 640 0 0 {name=M61 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 610 0 0 {name=l1017 lab=ptail}
C {lab_pin.sym} 2420 670 0 0 {name=l1018 lab=botr}
C {lab_pin.sym} 2380 640 0 0 {name=l1019 lab=out}
C {lab_pin.sym} 2420 640 0 0 {name=l1020 lab=vdd}
T {PMOS input on out, as M60} 2460 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=M62 l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l1021 lab=vdd}
C {lab_pin.sym} 2420 830 0 0 {name=l1022 lab=ptail}
C {lab_pin.sym} 2380 800 0 0 {name=l1023 lab=vbp}
C {lab_pin.sym} 2420 800 0 0 {name=l1024 lab=vdd}
T {PMOS tail, I_cp/4 at the density of M24} 2460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 960 0 0 {name=M56 l=0.5u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l1025 lab=vdd}
C {lab_pin.sym} 2420 990 0 0 {name=l1026 lab=topl}
C {lab_pin.sym} 2380 960 0 0 {name=l1027 lab=vbp}
C {lab_pin.sym} 2420 960 0 0 {name=l1028 lab=vdd}
T {folding source, 3/8 I_cp, more than the NMOS tail} 2460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1120 0 0 {name=M57 l=0.5u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1090 0 0 {name=l1029 lab=vdd}
C {lab_pin.sym} 2420 1150 0 0 {name=l1030 lab=topr}
C {lab_pin.sym} 2380 1120 0 0 {name=l1031 lab=vbp}
C {lab_pin.sym} 2420 1120 0 0 {name=l1032 lab=vdd}
T {folding source, as M56} 2460 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M63 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l1033 lab=topl}
C {lab_pin.sym} 3220 30 0 0 {name=l1034 lab=mgate}
C {lab_pin.sym} 3180 0 0 0 {name=l1035 lab=vcpb}
C {lab_pin.sym} 3220 0 0 0 {name=l1036 lab=vdd}
T {folding cascode, 0.5 um so that o1 barely moves the folding currents} 3260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 160 0 0 {name=M64 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 130 0 0 {name=l1037 lab=topr}
C {lab_pin.sym} 3220 190 0 0 {name=l1038 lab=o1}
C {lab_pin.sym} 3180 160 0 0 {name=l1039 lab=vcpb}
C {lab_pin.sym} 3220 160 0 0 {name=l1040 lab=vdd}
T {folding cascode, as M63} 3260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 320 0 0 {name=M65 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 290 0 0 {name=l1041 lab=mgate}
C {lab_pin.sym} 3220 350 0 0 {name=l1042 lab=botl}
C {lab_pin.sym} 3180 320 0 0 {name=l1043 lab=vcnb}
C {lab_pin.sym} 3220 320 0 0 {name=l1044 lab=vss}
T {mirror cascode, low-voltage, as M63} 3260 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 480 0 0 {name=M66 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 450 0 0 {name=l1045 lab=o1}
C {lab_pin.sym} 3220 510 0 0 {name=l1046 lab=botr}
C {lab_pin.sym} 3180 480 0 0 {name=l1047 lab=vcnb}
C {lab_pin.sym} 3220 480 0 0 {name=l1048 lab=vss}
T {mirror cascode, as M65} 3260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 640 0 0 {name=M67 l=1.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 610 0 0 {name=l1049 lab=botl}
C {lab_pin.sym} 3220 670 0 0 {name=l1050 lab=vss}
C {lab_pin.sym} 3180 640 0 0 {name=l1051 lab=mgate}
C {lab_pin.sym} 3220 640 0 0 {name=l1052 lab=vss}
T {mirror, W/L 8 keeps its Vgs above both saturation voltages at ff, 105 C} 3260 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=M68 l=1.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l1053 lab=botr}
C {lab_pin.sym} 3220 830 0 0 {name=l1054 lab=vss}
C {lab_pin.sym} 3180 800 0 0 {name=l1055 lab=mgate}
C {lab_pin.sym} 3220 800 0 0 {name=l1056 lab=vss}
T {mirror, as M67} 3260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 960 0 0 {name=M73 l=1.25u w=28u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 930 0 0 {name=l1057 lab=dump}
C {lab_pin.sym} 3220 990 0 0 {name=l1058 lab=vss}
C {lab_pin.sym} 3180 960 0 0 {name=l1059 lab=o1}
C {lab_pin.sym} 3220 960 0 0 {name=l1060 lab=vss}
T {output sink at about the density of M67, so o1 sits near mgate} 3260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1120 0 0 {name=M74 l=0.5u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1090 0 0 {name=l1061 lab=vdd}
C {lab_pin.sym} 3220 1150 0 0 {name=l1062 lab=dump}
C {lab_pin.sym} 3180 1120 0 0 {name=l1063 lab=vbp}
C {lab_pin.sym} 3220 1120 0 0 {name=l1064 lab=vdd}
T {output source, I_cp as M24, so the buffer can hold a whole pump current} 3260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M69 l=0.5u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l1065 lab=vcnb}
C {lab_pin.sym} 4020 30 0 0 {name=l1066 lab=vss}
C {lab_pin.sym} 3980 0 0 0 {name=l1067 lab=vcnb}
C {lab_pin.sym} 4020 0 0 0 {name=l1068 lab=vss}
T {cascode bias, about ten times the density of M65} 4060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 160 0 0 {name=M70 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 130 0 0 {name=l1069 lab=vdd}
C {lab_pin.sym} 4020 190 0 0 {name=l1070 lab=vcnb}
C {lab_pin.sym} 3980 160 0 0 {name=l1071 lab=vbp}
C {lab_pin.sym} 4020 160 0 0 {name=l1072 lab=vdd}
T {I_cp/8 into M69, as M32} 4060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 320 0 0 {name=M71 l=0.5u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 290 0 0 {name=l1073 lab=vdd}
C {lab_pin.sym} 4020 350 0 0 {name=l1074 lab=vcpb}
C {lab_pin.sym} 3980 320 0 0 {name=l1075 lab=vcpb}
C {lab_pin.sym} 4020 320 0 0 {name=l1076 lab=vdd}
T {cascode bias, about ten times the density of M63} 4060 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 480 0 0 {name=M72 l=1.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 450 0 0 {name=l1077 lab=vcpb}
C {lab_pin.sym} 4020 510 0 0 {name=l1078 lab=vss}
C {lab_pin.sym} 3980 480 0 0 {name=l1079 lab=vbn}
C {lab_pin.sym} 4020 480 0 0 {name=l1080 lab=vss}
T {I_cp/8 out of M71, as M34} 4060 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 720 0 0 {name=C12 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 690 0 0 {name=l1081 lab=o1}
C {lab_pin.sym} 4000 750 0 0 {name=l1082 lab=cz}
T {Miller capacitor, 1.5 pF, for a single overshoot at code 31} 4040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 880 0 0 {name=R1 w=0.5u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 850 0 0 {name=l1083 lab=cz}
C {lab_pin.sym} 4000 910 0 0 {name=l1084 lab=dump}
T {about 1 kohm, near 1/gm of M73 at code 31, moves the zero into the left half-plane} 4040 860 0 0 0.2 0.2 {}
T {BUFFER BIAS} 3960 -120 0 0 0.4 0.4 {}
