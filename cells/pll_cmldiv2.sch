v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 120 0 0 {name=p4 lab=clkp}
C {ipin.sym} -300 160 0 0 {name=p5 lab=clkn}
C {opin.sym} -300 200 0 0 {name=p6 lab=outp}
C {opin.sym} -300 240 0 0 {name=p7 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=mtail}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {twice the diode in pll_div2, 200 uA a latch at typical for a 3 GHz clock} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=mtrack}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=clkp}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=mtail}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
T {clock switch, its gate on an output of pll_div2 with no coupling capacitor; 6 um, so that the 0.35 V swing at ss, -40 C steers the whole tail} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=mhold}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=clkn}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=mtail}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=mn}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=mtrack}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vss}
T {track pair, 4 um} 1020 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=mp}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=mtrack}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=mn}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=mp}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=mhold}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {hold pair, 5 um, above the track pair as in pll_div2} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M7 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l25 lab=mp}
C {lab_pin.sym} 180 220 0 0 {name=l26 lab=mn}
C {lab_pin.sym} 220 250 0 0 {name=l27 lab=mhold}
C {lab_pin.sym} 220 220 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 460 220 0 0 {name=R1 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 460 250 0 0 {name=l30 lab=mp}
T {about 2.3 kohm, 0.47 V swing at typical, enough to steer the next stage's switches} 500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 220 0 0 {name=R2 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 720 250 0 0 {name=l32 lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 220 0 0 {name=M8 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l33 lab=stail}
C {lab_pin.sym} 960 220 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 1000 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1000 220 0 0 {name=l36 lab=vss}
T {twice the diode in pll_div2, 200 uA a latch at typical for a 3 GHz clock} 1020 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 0 {name=M9 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l37 lab=strack}
C {lab_pin.sym} 1220 220 0 0 {name=l38 lab=clkn}
C {lab_pin.sym} 1260 250 0 0 {name=l39 lab=stail}
C {lab_pin.sym} 1260 220 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=M10 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l41 lab=shold}
C {lab_pin.sym} 1480 220 0 0 {name=l42 lab=clkp}
C {lab_pin.sym} 1520 250 0 0 {name=l43 lab=stail}
C {lab_pin.sym} 1520 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=M11 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 180 440 0 0 {name=l46 lab=mp}
C {lab_pin.sym} 220 470 0 0 {name=l47 lab=strack}
C {lab_pin.sym} 220 440 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 440 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 440 440 0 0 {name=l50 lab=mn}
C {lab_pin.sym} 480 470 0 0 {name=l51 lab=strack}
C {lab_pin.sym} 480 440 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=M13 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 700 440 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 740 470 0 0 {name=l55 lab=shold}
C {lab_pin.sym} 740 440 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 440 0 0 {name=M14 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 410 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 960 440 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1000 470 0 0 {name=l59 lab=shold}
C {lab_pin.sym} 1000 440 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 1240 440 0 0 {name=R3 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 410 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1240 470 0 0 {name=l62 lab=outp}
C {sg13g2_pr/rppd.sym} 1500 440 0 0 {name=R4 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 410 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1500 470 0 0 {name=l64 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 200 660 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 630 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 200 690 0 0 {name=l66 lab=vss}
T {wire estimate} 240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 660 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 460 630 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 460 690 0 0 {name=l68 lab=vss}
