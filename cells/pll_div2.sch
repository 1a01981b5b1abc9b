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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {mirror diode, 100 uA from ib} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=0.5u w=68u ng=34 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=mtail}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
T {17 times the diode, 1.5 mA at typical; more makes the divider run free at ff and 105 C} 500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=mtrack}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ckp}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=mtail}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {clock switch, runs in triode; 20 um carries the tail with its gate at 0.75 vdd} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M4 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=mhold}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=mtail}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M5 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=mn}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=mtrack}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vss}
T {track pair, 20 um, wide for a low gate drive at ss and 105 C, below the hold pair} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=mp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=mtrack}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M7 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l25 lab=mn}
C {lab_pin.sym} 180 220 0 0 {name=l26 lab=mp}
C {lab_pin.sym} 220 250 0 0 {name=l27 lab=mhold}
C {lab_pin.sym} 220 220 0 0 {name=l28 lab=vss}
T {hold pair, 24 um, above the track pair so that a half-steered clock at 4.3 GHz, ff and 105 C cannot flip it} 240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=M8 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l29 lab=mp}
C {lab_pin.sym} 440 220 0 0 {name=l30 lab=mn}
C {lab_pin.sym} 480 250 0 0 {name=l31 lab=mhold}
C {lab_pin.sym} 480 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 720 220 0 0 {name=R1 w=2e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 720 250 0 0 {name=l34 lab=mp}
T {about 560 ohm, 0.5 V swing at typical, enough for pll_cml2cmos at ss and -40 C} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 220 0 0 {name=R2 w=2e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 980 250 0 0 {name=l36 lab=mn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 0 {name=M9 l=0.5u w=68u ng=34 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l37 lab=stail}
C {lab_pin.sym} 1220 220 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 1260 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1260 220 0 0 {name=l40 lab=vss}
T {17 times the diode, 1.5 mA at typical; more makes the divider run free at ff and 105 C} 1280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=M10 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l41 lab=strack}
C {lab_pin.sym} 1480 220 0 0 {name=l42 lab=ckn}
C {lab_pin.sym} 1520 250 0 0 {name=l43 lab=stail}
C {lab_pin.sym} 1520 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=M11 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l45 lab=shold}
C {lab_pin.sym} 180 440 0 0 {name=l46 lab=ckp}
C {lab_pin.sym} 220 470 0 0 {name=l47 lab=stail}
C {lab_pin.sym} 220 440 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 440 0 0 {name=M12 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {track pair, 20 um, wide for a low gate drive at ss and 105 C, below the hold pair} 500 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 410 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 440 440 0 0 {name=l50 lab=mp}
C {lab_pin.sym} 480 470 0 0 {name=l51 lab=strack}
C {lab_pin.sym} 480 440 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=M13 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 700 440 0 0 {name=l54 lab=mn}
C {lab_pin.sym} 740 470 0 0 {name=l55 lab=strack}
C {lab_pin.sym} 740 440 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 440 0 0 {name=M14 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold pair, 24 um, above the track pair so that a half-steered clock at 4.3 GHz, ff and 105 C cannot flip it} 1020 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 410 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 960 440 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1000 470 0 0 {name=l59 lab=shold}
C {lab_pin.sym} 1000 440 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 440 0 0 {name=M15 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 410 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1220 440 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1260 470 0 0 {name=l63 lab=shold}
C {lab_pin.sym} 1260 440 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 440 0 0 {name=R3 w=2e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 410 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1500 470 0 0 {name=l66 lab=outp}
C {sg13g2_pr/rppd.sym} 200 660 0 0 {name=R4 w=2e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 630 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 200 690 0 0 {name=l68 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 460 660 0 0 {name=C1 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 630 0 0 {name=l69 lab=clkp}
C {lab_pin.sym} 460 690 0 0 {name=l70 lab=ckp}
T {80 fF, frees the tail from the tank common mode} 500 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 660 0 0 {name=C2 model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 630 0 0 {name=l71 lab=clkn}
C {lab_pin.sym} 720 690 0 0 {name=l72 lab=ckn}
C {sg13g2_pr/rppd.sym} 980 660 0 0 {name=R5 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 630 0 0 {name=l73 lab=ckb}
C {lab_pin.sym} 980 690 0 0 {name=l74 lab=ckp}
T {10 kohm, clock gates biased from ckb} 1020 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 660 0 0 {name=R6 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 630 0 0 {name=l75 lab=ckb}
C {lab_pin.sym} 1240 690 0 0 {name=l76 lab=ckn}
C {sg13g2_pr/cap_cpara.sym} 1500 660 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 630 0 0 {name=l77 lab=clkp}
C {lab_pin.sym} 1500 690 0 0 {name=l78 lab=vss}
T {wire estimate} 1540 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 880 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 850 0 0 {name=l79 lab=clkn}
C {lab_pin.sym} 200 910 0 0 {name=l80 lab=vss}
T {wire estimate} 240 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 880 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 850 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 460 910 0 0 {name=l82 lab=vss}
T {wire estimate} 500 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 880 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 850 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 720 910 0 0 {name=l84 lab=vss}
T {wire estimate} 760 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 880 0 0 {name=R7 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 850 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 980 910 0 0 {name=l86 lab=ckb}
T {ckb at 0.75 vdd, so that the gate bias plus 0.25 V of coupled clock stays under 1.32 V at fast} 1020 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 880 0 0 {name=R8 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 850 0 0 {name=l87 lab=ckb}
C {lab_pin.sym} 1240 910 0 0 {name=l88 lab=vss}
