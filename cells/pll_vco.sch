v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 100 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 200 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 300 0 0 {name=p4 lab=vctrl}
C {iopin.sym} -400 400 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 500 0 0 {name=p6 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {mirror diode for the 100 uA of the bias cell, 4 um fingers and 0.5 um as the tail} 80 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPT l=0.5u w=400u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=tailgate}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {tail, 20 x the diode for 2 mA, 0.5 um for less flicker and a lower threshold, which leaves the tank more headroom at ss, 105 C} 80 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CF model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=tailgate}
T {tail gate filter, 19.9 pF, large so that RF and its thermal noise stay small} 80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RF w=0.5u l=145u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l93 lab=ib}
C {lab_pin.sym} 0 630 0 0 {name=l94 lab=tailgate}
T {74 kohm, 110 kHz with CF, keeps the flicker of pll_bias and MPD off the tail, which then settles 11.4 us after pd falls} 80 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.13u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=outn}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=tail}
T {cross-coupled PMOS, well at tail for a lower threshold} 680 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP2 l=0.13u w=50u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 580 200 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 620 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 620 200 0 0 {name=l18 lab=tail}
T {matched to MP1} 680 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN1 l=0.2u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 580 400 0 0 {name=l20 lab=outn}
C {lab_pin.sym} 620 430 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l22 lab=vss}
T {cross-coupled NMOS, 0.2 um for a lower threshold and less output conductance, so band 31 starts from a small kick at ss, -40 C, 1.14 V} 680 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN2 l=0.2u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 580 600 0 0 {name=l24 lab=outp}
C {lab_pin.sym} 620 630 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l26 lab=vss}
T {matched to MN1} 680 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 600 830 0 0 {name=l28 lab=vss}
T {estimated wire load, tank routing to bank, varactors and divider} 680 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 600 1030 0 0 {name=l30 lab=vss}
T {estimated wire load, as CWP} 680 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RTA w=0.5u l=70u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l32 lab=t3div}
T {tap divider, 0.95 vdd for tap3, 1.6 uA, long so a small plate filters it} 1280 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=RTF w=0.5u l=130u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l95 lab=t3div}
C {lab_pin.sym} 1200 1430 0 0 {name=l96 lab=tap2}
T {tap divider, tap2 at 0.86 vdd} 1280 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RTB w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l33 lab=tap2}
C {lab_pin.sym} 1200 230 0 0 {name=l34 lab=tap1}
T {tap divider, tap1 at 0.71 vdd} 1280 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RTC w=0.5u l=1000u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l35 lab=tap1}
C {lab_pin.sym} 1200 430 0 0 {name=l36 lab=vss}
T {tap divider, bottom leg} 1280 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MV1P l=0.5u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=g1p}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=vctrl}
C {lab_pin.sym} 1820 30 0 0 {name=l39 lab=g1p}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=g1p}
T {varactor slice, PMOS with its well, source and drain on the coupled node and its gate on vctrl, so that no two terminals see much more than the swing on top of the tap less vctrl (1.2 V at fast); 6.4 um gives the gain of the NMOS slice it replaced; three a side give 0.1 pF/V, each centred by its tap} 1880 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CV1P model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 2200 30 0 0 {name=l42 lab=g1p}
T {coupling, 0.34 pF, about 7 x the varactor maximum so most of the swing reaches the slice} 2280 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 250 0 0 {name=RV1P w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 220 0 0 {name=l43 lab=g1p}
C {lab_pin.sym} 2200 280 0 0 {name=l44 lab=tap1}
T {slice bias, 21 kohm, far above the slice reactance to keep tank Q} 2280 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MV1N l=0.5u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 3020 -30 0 0 {name=l45 lab=g1n}
C {lab_pin.sym} 2980 0 0 0 {name=l46 lab=vctrl}
C {lab_pin.sym} 3020 30 0 0 {name=l47 lab=g1n}
C {lab_pin.sym} 3020 0 0 0 {name=l48 lab=g1n}
T {varactor slice, as MV1P} 3080 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 0 0 0 {name=CV1N model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 3400 30 0 0 {name=l50 lab=g1n}
T {coupling, as CV1P} 3480 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 250 0 0 {name=RV1N w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 220 0 0 {name=l51 lab=g1n}
C {lab_pin.sym} 3400 280 0 0 {name=l52 lab=tap1}
T {gate bias, as RV1P} 3480 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MV2P l=0.5u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1820 570 0 0 {name=l53 lab=g2p}
C {lab_pin.sym} 1780 600 0 0 {name=l54 lab=vctrl}
C {lab_pin.sym} 1820 630 0 0 {name=l55 lab=g2p}
C {lab_pin.sym} 1820 600 0 0 {name=l56 lab=g2p}
T {varactor slice, as MV1P} 1880 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 600 0 0 {name=CV2P model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 2200 630 0 0 {name=l58 lab=g2p}
T {coupling, as CV1P} 2280 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 850 0 0 {name=RV2P w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 820 0 0 {name=l59 lab=g2p}
C {lab_pin.sym} 2200 880 0 0 {name=l60 lab=tap2}
T {gate bias, as RV1P} 2280 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MV2N l=0.5u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 3020 570 0 0 {name=l61 lab=g2n}
C {lab_pin.sym} 2980 600 0 0 {name=l62 lab=vctrl}
C {lab_pin.sym} 3020 630 0 0 {name=l63 lab=g2n}
C {lab_pin.sym} 3020 600 0 0 {name=l64 lab=g2n}
T {varactor slice, as MV1P} 3080 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 600 0 0 {name=CV2N model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 570 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 3400 630 0 0 {name=l66 lab=g2n}
T {coupling, as CV1P} 3480 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 850 0 0 {name=RV2N w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 820 0 0 {name=l67 lab=g2n}
C {lab_pin.sym} 3400 880 0 0 {name=l68 lab=tap2}
T {gate bias, as RV1P} 3480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MV3P l=0.5u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 1820 1170 0 0 {name=l69 lab=g3p}
C {lab_pin.sym} 1780 1200 0 0 {name=l70 lab=vctrl}
C {lab_pin.sym} 1820 1230 0 0 {name=l71 lab=g3p}
C {lab_pin.sym} 1820 1200 0 0 {name=l72 lab=g3p}
T {varactor slice, as MV1P} 1880 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 1200 0 0 {name=CV3P model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 2200 1230 0 0 {name=l74 lab=g3p}
T {coupling, as CV1P} 2280 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 1450 0 0 {name=RV3P w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1420 0 0 {name=l75 lab=g3p}
C {lab_pin.sym} 2200 1480 0 0 {name=l76 lab=tap3}
T {gate bias, as RV1P} 2280 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MV3N l=0.5u w=6.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X rfmode=1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {lab_pin.sym} 3020 1170 0 0 {name=l77 lab=g3n}
C {lab_pin.sym} 2980 1200 0 0 {name=l78 lab=vctrl}
C {lab_pin.sym} 3020 1230 0 0 {name=l79 lab=g3n}
C {lab_pin.sym} 3020 1200 0 0 {name=l80 lab=g3n}
T {varactor slice, as MV1P} 3080 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 1200 0 0 {name=CV3N model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1170 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 3400 1230 0 0 {name=l82 lab=g3n}
T {coupling, as CV1P} 3480 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 1450 0 0 {name=RV3N w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 1420 0 0 {name=l83 lab=g3n}
C {lab_pin.sym} 3400 1480 0 0 {name=l84 lab=tap3}
T {gate bias, as RV1P} 3480 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RTD w=0.5u l=290u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l85 lab=t3div}
C {lab_pin.sym} 1200 630 0 0 {name=l86 lab=tap3}
T {tap3 at 0.95 vdd with no DC current, so slice 3 with the swing on top stays within 1.32 V of vctrl at fast; 150 kohm like the tap1 source} 1280 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CT1 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l87 lab=tap1}
C {lab_pin.sym} 1200 830 0 0 {name=l88 lab=vss}
T {tap filter, 8.2 pF on 150 kohm, about 90 kHz, within 1 mV 13 us after the supply} 1280 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CT2 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l89 lab=tap2}
C {lab_pin.sym} 1200 1030 0 0 {name=l90 lab=vss}
T {tap filter, as CT1 on 89 kohm} 1280 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CT3 model=cap_cmim w=74u l=74u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l91 lab=tap3}
C {lab_pin.sym} 1200 1230 0 0 {name=l92 lab=vss}
T {tap filter, as CT1} 1280 1170 0 0 0.2 0.2 {}
