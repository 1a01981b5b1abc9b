v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {opin.sym} -300 160 0 0 {name=p5 lab=out}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=gp}
T {75 fF, removes the CML common mode} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 460 30 0 0 {name=l4 lab=gn}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=gp}
T {15 kohm, biases the first inverter at its trip point} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=R2 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -30 0 0 {name=l7 lab=b1}
C {lab_pin.sym} 980 30 0 0 {name=l8 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 1260 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l12 lab=vss}
T {self-biased gain stage, wide for -40 C at the slow corner} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 180 220 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 220 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 220 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 220 0 0 {name=M4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l21 lab=b1}
C {lab_pin.sym} 440 220 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 480 190 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 480 220 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 220 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l25 lab=a2}
C {lab_pin.sym} 700 220 0 0 {name=l26 lab=a1}
C {lab_pin.sym} 740 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 220 0 0 {name=M6 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 250 0 0 {name=l29 lab=a2}
C {lab_pin.sym} 960 220 0 0 {name=l30 lab=a1}
C {lab_pin.sym} 1000 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1000 220 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l33 lab=b2}
C {lab_pin.sym} 1220 220 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 1260 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1260 220 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=M8 l=0.13u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 250 0 0 {name=l37 lab=b2}
C {lab_pin.sym} 1480 220 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 1520 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1520 220 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l41 lab=b2}
C {lab_pin.sym} 180 440 0 0 {name=l42 lab=a2}
C {lab_pin.sym} 220 470 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 220 440 0 0 {name=l44 lab=vss}
T {weak, keeps a2 and b2 complementary} 240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 440 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 470 0 0 {name=l45 lab=b2}
C {lab_pin.sym} 440 440 0 0 {name=l46 lab=a2}
C {lab_pin.sym} 480 410 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 480 440 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l49 lab=a2}
C {lab_pin.sym} 700 440 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 740 470 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 440 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l53 lab=a2}
C {lab_pin.sym} 960 440 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 1000 410 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1000 440 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 440 0 0 {name=M13 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 410 0 0 {name=l57 lab=out}
C {lab_pin.sym} 1220 440 0 0 {name=l58 lab=a2}
C {lab_pin.sym} 1260 470 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1260 440 0 0 {name=l60 lab=vss}
T {100 fF wire plus a buf_4 at 2.5 GHz} 1280 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 440 0 0 {name=M14 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l61 lab=out}
C {lab_pin.sym} 1480 440 0 0 {name=l62 lab=a2}
C {lab_pin.sym} 1520 410 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 440 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=M15 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l65 lab=dummy}
C {lab_pin.sym} 180 660 0 0 {name=l66 lab=b2}
C {lab_pin.sym} 220 690 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 660 0 0 {name=l68 lab=vss}
T {dummy, matches the load on b2} 240 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 660 0 0 {name=M16 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 690 0 0 {name=l69 lab=dummy}
C {lab_pin.sym} 440 660 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 480 630 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 480 660 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 720 660 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 720 630 0 0 {name=l73 lab=out}
C {lab_pin.sym} 720 690 0 0 {name=l74 lab=vss}
T {wire estimate} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 660 0 0 {name=C4 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 630 0 0 {name=l75 lab=dummy}
C {lab_pin.sym} 980 690 0 0 {name=l76 lab=vss}
T {37 fF, loads the dummy like out so that its edges stay within the rails} 1020 700 0 0 0.2 0.2 {}
