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
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=ci}
T {clock input; R1 about 15 kohm with the gates on ci slows the buffer's edge and filters its overshoot} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 180 220 0 0 {name=l4 lab=ci}
C {lab_pin.sym} 220 250 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 220 220 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 220 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} 440 220 0 0 {name=l8 lab=ci}
C {lab_pin.sym} 480 250 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 480 220 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 220 0 0 {name=C2 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} 720 250 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 220 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 190 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 960 220 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 1000 250 0 0 {name=l15 lab=ck}
C {lab_pin.sym} 1000 220 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 1220 220 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 1260 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1260 220 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 220 0 0 {name=C3 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 190 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 1500 250 0 0 {name=l22 lab=vss}
T {clock inverters, 1 um / 0.5 um; 5 fF on each clock line slows its edges, so the gates it drives kick no node past a rail} 200 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 0 {name=l23 lab=m}
C {lab_pin.sym} 180 440 0 0 {name=l24 lab=clkb}
C {lab_pin.sym} 220 470 0 0 {name=l25 lab=d}
C {lab_pin.sym} 220 440 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 440 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 410 0 0 {name=l27 lab=d}
C {lab_pin.sym} 440 440 0 0 {name=l28 lab=ck}
C {lab_pin.sym} 480 470 0 0 {name=l29 lab=m}
C {lab_pin.sym} 480 440 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 720 440 0 0 {name=C4 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=l31 lab=m}
C {lab_pin.sym} 720 470 0 0 {name=l32 lab=vss}
T {master input TG, on while clk is low; P side off late on ck, so a high m is held until the keeper conducts; 8 fF on m divides the gate kicks} 200 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 180 660 0 0 {name=l34 lab=m}
C {lab_pin.sym} 220 690 0 0 {name=l35 lab=mb}
C {lab_pin.sym} 220 660 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 660 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l37 lab=mb}
C {lab_pin.sym} 440 660 0 0 {name=l38 lab=m}
C {lab_pin.sym} 480 690 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 480 660 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 660 0 0 {name=C5 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 630 0 0 {name=l41 lab=mb}
C {lab_pin.sym} 720 690 0 0 {name=l42 lab=vss}
T {master inverter, 1 um / 0.5 um to write q and its 8 fF through the slave TG} 200 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 180 880 0 0 {name=l44 lab=mb}
C {lab_pin.sym} 220 910 0 0 {name=l45 lab=mk}
C {lab_pin.sym} 220 880 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 880 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 0 {name=l47 lab=mk}
C {lab_pin.sym} 440 880 0 0 {name=l48 lab=mb}
C {lab_pin.sym} 480 910 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 480 880 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 880 0 0 {name=C6 model=cap_cmim w=1.4e-6 l=1.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 850 0 0 {name=l51 lab=mk}
C {lab_pin.sym} 720 910 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 880 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 850 0 0 {name=l53 lab=m}
C {lab_pin.sym} 960 880 0 0 {name=l54 lab=ci}
C {lab_pin.sym} 1000 910 0 0 {name=l55 lab=mk}
C {lab_pin.sym} 1000 880 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 880 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 850 0 0 {name=l57 lab=mk}
C {lab_pin.sym} 1220 880 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 1260 910 0 0 {name=l59 lab=m}
C {lab_pin.sym} 1260 880 0 0 {name=l60 lab=vdd}
T {master keeper, on while clk is high; N side on early from ci, so a low m is held before the input TG turns off; the inverter only holds m} 200 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 0 {name=l61 lab=q}
C {lab_pin.sym} 180 1100 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 220 1130 0 0 {name=l63 lab=mb}
C {lab_pin.sym} 220 1100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1100 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1070 0 0 {name=l65 lab=mb}
C {lab_pin.sym} 440 1100 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 480 1130 0 0 {name=l67 lab=q}
C {lab_pin.sym} 480 1100 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 720 1100 0 0 {name=C7 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l69 lab=q}
C {lab_pin.sym} 720 1130 0 0 {name=l70 lab=vss}
T {slave TG, on while clk is high; q is the node a bench presets high with .ic so that the first clock edge raises out} 200 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1320 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 180 1320 0 0 {name=l72 lab=q}
C {lab_pin.sym} 220 1350 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 220 1320 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1320 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1290 0 0 {name=l75 lab=qb}
C {lab_pin.sym} 440 1320 0 0 {name=l76 lab=q}
C {lab_pin.sym} 480 1350 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 480 1320 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1320 0 0 {name=C8 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1290 0 0 {name=l79 lab=qb}
C {lab_pin.sym} 720 1350 0 0 {name=l80 lab=vss}
T {slave inverter, 1 um / 0.5 um for the keeper inverter, the output stage and 5 fF on qb} 200 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1540 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1510 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 180 1540 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 220 1570 0 0 {name=l83 lab=d}
C {lab_pin.sym} 220 1540 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1540 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1510 0 0 {name=l85 lab=d}
C {lab_pin.sym} 440 1540 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 480 1570 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 480 1540 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 720 1540 0 0 {name=C9 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1510 0 0 {name=l89 lab=d}
C {lab_pin.sym} 720 1570 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1540 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1510 0 0 {name=l91 lab=q}
C {lab_pin.sym} 960 1540 0 0 {name=l92 lab=clkb}
C {lab_pin.sym} 1000 1570 0 0 {name=l93 lab=d}
C {lab_pin.sym} 1000 1540 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1540 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1510 0 0 {name=l95 lab=d}
C {lab_pin.sym} 1220 1540 0 0 {name=l96 lab=ci}
C {lab_pin.sym} 1260 1570 0 0 {name=l97 lab=q}
C {lab_pin.sym} 1260 1540 0 0 {name=l98 lab=vdd}
T {slave keeper and toggle feedback d, 1 um / 0.5 um to write m and its 8 fF through the master TG; P side on early from ci} 200 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1760 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1730 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 180 1760 0 0 {name=l100 lab=qb}
C {lab_pin.sym} 220 1790 0 0 {name=l101 lab=ob}
C {lab_pin.sym} 220 1760 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1760 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1730 0 0 {name=l103 lab=ob}
C {lab_pin.sym} 440 1760 0 0 {name=l104 lab=qb}
C {lab_pin.sym} 480 1790 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 480 1760 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1760 0 0 {name=M23 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 700 1760 0 0 {name=l108 lab=ob}
C {lab_pin.sym} 740 1790 0 0 {name=l109 lab=out}
C {lab_pin.sym} 740 1760 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1760 0 0 {name=M24 l=0.13u w=0.875u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1730 0 0 {name=l111 lab=out}
C {lab_pin.sym} 960 1760 0 0 {name=l112 lab=ob}
C {lab_pin.sym} 1000 1790 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1000 1760 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1760 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 1730 0 0 {name=l115 lab=out}
C {lab_pin.sym} 1240 1790 0 0 {name=l116 lab=vss}
T {output buffer; 1.75 um / 0.875 um after a 0.6 um / 0.3 um stage give the rising edge of the TSPC flop it replaces (44 ps at tt into the detector), so the detector's delay and the static phase error stay as they were} 200 1810 0 0 0.2 0.2 {}
T {wire estimate on out} 200 1980 0 0 0.2 0.2 {}
