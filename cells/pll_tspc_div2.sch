v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {opin.sym} -300 120 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=q}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {input latch, open while clk is low; M1, M2 2 um so the PMOS stack matches the 1 um NMOS M3, all 0.13 um for 3 GHz at ss, -40 C} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 480 -30 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=q}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vdd}
T {precharge stage; M4 1.5 um precharges n2 while clk is low, M5 and M6 1 um in series discharge it} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=x2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l25 lab=q}
C {lab_pin.sym} 180 220 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 220 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 220 0 0 {name=l28 lab=vdd}
T {output latch, q is the inverted input; M7 2 um pulls q up alone, M8 and M9 1.5 um in series for the heavier output load} 240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l29 lab=q}
C {lab_pin.sym} 440 220 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 480 250 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 480 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 700 220 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 740 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 220 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 250 0 0 {name=l37 lab=out}
C {lab_pin.sym} 960 220 0 0 {name=l38 lab=q}
C {lab_pin.sym} 1000 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1000 220 0 0 {name=l40 lab=vdd}
T {buffers the dynamic node q; M10 1.5 um and M11 0.75 um, small so that q carries little load, 2:1 for equal edges} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 0 {name=M11 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l41 lab=out}
C {lab_pin.sym} 1220 220 0 0 {name=l42 lab=q}
C {lab_pin.sym} 1260 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1260 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 220 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 190 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1500 250 0 0 {name=l46 lab=vss}
T {wire estimate} 1540 260 0 0 0.2 0.2 {}
