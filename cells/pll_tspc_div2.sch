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
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=ci}
T {about 2 kohm, slows the sharp edge of the driver before the clock gates} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l4 lab=ci}
C {lab_pin.sym} 480 30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=vdd}
T {clock inverter, 2 um to switch four TG gates within 3 GHz at ss, -40 C} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} 700 0 0 0 {name=l8 lab=ci}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=clkb}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=vdd}
T {delayed clock for the two TG sides that must switch last} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l15 lab=ck}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=clkb}
C {lab_pin.sym} 1260 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=m}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=clkb}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=d}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vss}
T {master TG, conducts while clk is low, 1 um to write m at 3 GHz at slow} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l23 lab=d}
C {lab_pin.sym} 180 220 0 0 {name=l24 lab=ck}
C {lab_pin.sym} 220 250 0 0 {name=l25 lab=m}
C {lab_pin.sym} 220 220 0 0 {name=l26 lab=vdd}
T {turns off after the keeper conducts, so a high m never floats} 240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 220 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 440 220 0 0 {name=l28 lab=m}
C {lab_pin.sym} 480 250 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 480 220 0 0 {name=l30 lab=vdd}
T {master inverter, 1.5 um to write s through the slave TG} 500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=M6 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l31 lab=mb}
C {lab_pin.sym} 700 220 0 0 {name=l32 lab=m}
C {lab_pin.sym} 740 250 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 220 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 960 220 0 0 {name=l36 lab=mb}
C {lab_pin.sym} 1000 250 0 0 {name=l37 lab=mk}
C {lab_pin.sym} 1000 220 0 0 {name=l38 lab=vdd}
T {master keeper inverter, only holds m} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l39 lab=mk}
C {lab_pin.sym} 1220 220 0 0 {name=l40 lab=mb}
C {lab_pin.sym} 1260 250 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l43 lab=m}
C {lab_pin.sym} 1480 220 0 0 {name=l44 lab=ci}
C {lab_pin.sym} 1520 250 0 0 {name=l45 lab=mk}
C {lab_pin.sym} 1520 220 0 0 {name=l46 lab=vss}
T {master keeper TG, conducts while clk is high, N side on early} 1540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l47 lab=mk}
C {lab_pin.sym} 180 440 0 0 {name=l48 lab=clkb}
C {lab_pin.sym} 220 470 0 0 {name=l49 lab=m}
C {lab_pin.sym} 220 440 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 440 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l51 lab=s}
C {lab_pin.sym} 440 440 0 0 {name=l52 lab=ck}
C {lab_pin.sym} 480 470 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 480 440 0 0 {name=l54 lab=vss}
T {slave TG, conducts while clk is high, N side off late} 500 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 440 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l55 lab=mb}
C {lab_pin.sym} 700 440 0 0 {name=l56 lab=clkb}
C {lab_pin.sym} 740 470 0 0 {name=l57 lab=s}
C {lab_pin.sym} 740 440 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 440 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 410 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 960 440 0 0 {name=l60 lab=s}
C {lab_pin.sym} 1000 470 0 0 {name=l61 lab=sb}
C {lab_pin.sym} 1000 440 0 0 {name=l62 lab=vdd}
T {slave inverter, drives the 2.25 um of M15 and M16} 1020 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 440 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 410 0 0 {name=l63 lab=sb}
C {lab_pin.sym} 1220 440 0 0 {name=l64 lab=s}
C {lab_pin.sym} 1260 470 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 440 0 0 {name=M15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1480 440 0 0 {name=l68 lab=sb}
C {lab_pin.sym} 1520 470 0 0 {name=l69 lab=d}
C {lab_pin.sym} 1520 440 0 0 {name=l70 lab=vdd}
T {slave keeper and toggle feedback, 1.5 um holds d against clock feedthrough} 1540 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=M16 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l71 lab=d}
C {lab_pin.sym} 180 660 0 0 {name=l72 lab=sb}
C {lab_pin.sym} 220 690 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 220 660 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 660 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l75 lab=s}
C {lab_pin.sym} 440 660 0 0 {name=l76 lab=clkb}
C {lab_pin.sym} 480 690 0 0 {name=l77 lab=d}
C {lab_pin.sym} 480 660 0 0 {name=l78 lab=vss}
T {slave keeper TG, conducts while clk is low, only holds s} 500 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 660 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l79 lab=d}
C {lab_pin.sym} 700 660 0 0 {name=l80 lab=ci}
C {lab_pin.sym} 740 690 0 0 {name=l81 lab=s}
C {lab_pin.sym} 740 660 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 660 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 960 660 0 0 {name=l84 lab=s}
C {lab_pin.sym} 1000 690 0 0 {name=l85 lab=out}
C {lab_pin.sym} 1000 660 0 0 {name=l86 lab=vdd}
T {output, drives the next stage's R1 and the wire} 1020 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 660 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 0 {name=l87 lab=out}
C {lab_pin.sym} 1220 660 0 0 {name=l88 lab=s}
C {lab_pin.sym} 1260 690 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1260 660 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 660 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l91 lab=out}
C {lab_pin.sym} 1500 690 0 0 {name=l92 lab=vss}
T {wire estimate} 1540 700 0 0 0.2 0.2 {}
