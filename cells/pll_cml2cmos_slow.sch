v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 160 0 0 {name=p5 lab=inn}
C {opin.sym} -300 200 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {half the diode in pll_div2, 50 uA} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=d1}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
T {input pair, steers the whole tail with the 0.34 V swing at ss, -40 C} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=M4 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vdd}
T {mirror load, 0.25 um for a steady mirror ratio} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=M5 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=a}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {gain stage; a falls only to the tail node, so a PMOS turns it into a full swing} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l25 lab=b}
C {lab_pin.sym} 180 220 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 220 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 220 0 0 {name=l28 lab=vss}
T {25 uA pull-down, so b falls slowly and the driver's input edge stays gentle} 240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l29 lab=out}
C {lab_pin.sym} 440 220 0 0 {name=l30 lab=b}
C {lab_pin.sym} 480 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 480 220 0 0 {name=l32 lab=vss}
T {driver, small so that fb overshoots the rails by little at fast} 500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=b}
C {lab_pin.sym} 740 250 0 0 {name=l35 lab=out}
C {lab_pin.sym} 740 220 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 980 220 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 980 190 0 0 {name=l37 lab=out}
C {lab_pin.sym} 980 250 0 0 {name=l38 lab=vss}
T {wire estimate} 1020 260 0 0 0.2 0.2 {}
