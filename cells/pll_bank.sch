v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {ipin.sym} -400 100 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 200 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 300 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 400 0 0 {name=p5 lab=band4}
C {ipin.sym} -400 500 0 0 {name=p6 lab=band3}
C {ipin.sym} -400 600 0 0 {name=p7 lab=band2}
C {ipin.sym} -400 700 0 0 {name=p8 lab=band1}
C {ipin.sym} -400 800 0 0 {name=p9 lab=band0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=off0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {inverter, lifts the switch nodes to vdd when the bit is low, scaled with the bit} 80 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=up0}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {inverter pull-up, 2 x the NMOS} 80 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MC0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1201 lab=up0}
C {lab_pin.sym} -20 -300 0 0 {name=l1202 lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l1203 lab=off0}
C {lab_pin.sym} 20 -300 0 0 {name=l1204 lab=vss}
T {clamp, gate at vdd, so the off node stops about a threshold below vdd and no off switch sees more than 1.32 V; 2 um passes the pull-up's current with little drop} 80 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MB0 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1205 lab=off0}
C {lab_pin.sym} -20 -500 0 0 {name=l1206 lab=vdd}
C {lab_pin.sym} 20 -470 0 0 {name=l1207 lab=vss}
C {lab_pin.sym} 20 -500 0 0 {name=l1208 lab=vss}
T {bleed, a few uA while the bit is off, so the off node holds at the clamp's level instead of creeping up on the clamp's leakage; long and narrow to stay weak} 80 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CP0 model=cap_cmim w=4.04u l=4.04u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=a0}
T {unit 25.1 fF, 8.0 fF of differential step on the extracted bank at tt} 80 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS0 l=0.13u w=14u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l11 lab=a0}
C {lab_pin.sym} -20 600 0 0 {name=l12 lab=band0}
C {lab_pin.sym} 20 630 0 0 {name=l13 lab=b0}
C {lab_pin.sym} 20 600 0 0 {name=l14 lab=vss}
T {switch, 14 um in 5 fingers of 2.8 um, 0.7 of the first cut, so the extracted bank keeps C_on/C_off above 2.5 at fast; an odd count puts equal junction area on a0 and b0} 80 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CN0 model=cap_cmim w=4.04u l=4.04u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 0 830 0 0 {name=l16 lab=b0}
T {matched to CP0} 80 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RA0 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l17 lab=a0}
C {lab_pin.sym} 300 430 0 0 {name=l18 lab=off0}
T {bias, 21 kohm at bit 0 and 1/weight above, so every bit settles alike} 380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RB0 w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=l19 lab=b0}
C {lab_pin.sym} 300 830 0 0 {name=l20 lab=off0}
T {matched to RA0} 380 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=off1}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=band1}
C {lab_pin.sym} 1020 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=vss}
T {inverter, 2 x bit 0 up to 4 um} 1080 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l29 lab=up1}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=band1}
C {lab_pin.sym} 1020 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vdd}
T {inverter pull-up, 2 x the NMOS} 1080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l1209 lab=up1}
C {lab_pin.sym} 980 -300 0 0 {name=l1210 lab=vdd}
C {lab_pin.sym} 1020 -270 0 0 {name=l1211 lab=off1}
C {lab_pin.sym} 1020 -300 0 0 {name=l1212 lab=vss}
T {clamp, as bit 0} 1080 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=MB1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l1213 lab=off1}
C {lab_pin.sym} 980 -500 0 0 {name=l1214 lab=vdd}
C {lab_pin.sym} 1020 -470 0 0 {name=l1215 lab=vss}
C {lab_pin.sym} 1020 -500 0 0 {name=l1216 lab=vss}
T {bleed, as bit 0} 1080 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CP1 model=cap_cmim w=5.61u l=5.61u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1000 430 0 0 {name=l34 lab=a1}
T {sized for 2 x bit 0's step on the extracted bank, where the small bits lose most to switch and wiring} 1080 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MS1A l=0.13u w=14u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MS1B l=0.13u w=14u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l1000 lab=a1}
C {lab_pin.sym} 680 1000 0 0 {name=l1001 lab=band1}
C {lab_pin.sym} 720 1030 0 0 {name=l1002 lab=b1}
C {lab_pin.sym} 720 1000 0 0 {name=l1003 lab=vss}
C {lab_pin.sym} 1020 570 0 0 {name=l35 lab=a1}
C {lab_pin.sym} 980 600 0 0 {name=l36 lab=band1}
C {lab_pin.sym} 1020 630 0 0 {name=l37 lab=b1}
C {lab_pin.sym} 1020 600 0 0 {name=l38 lab=vss}
T {switch, 2 x bit 0, two rows of 5 fingers} 1080 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=CN1 model=cap_cmim w=5.61u l=5.61u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1000 830 0 0 {name=l40 lab=b1}
T {matched to CP1} 1080 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RA1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 0 {name=l41 lab=a1}
C {lab_pin.sym} 1300 430 0 0 {name=l42 lab=off1}
T {bias, 1/2 of bit 0 down to 2 squares} 1380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RB1 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l43 lab=b1}
C {lab_pin.sym} 1300 830 0 0 {name=l44 lab=off1}
T {matched to RA1} 1380 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l49 lab=off2}
C {lab_pin.sym} 1980 0 0 0 {name=l50 lab=band2}
C {lab_pin.sym} 2020 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l52 lab=vss}
T {inverter, 4 x bit 0 up to 4 um} 2080 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l53 lab=up2}
C {lab_pin.sym} 1980 200 0 0 {name=l54 lab=band2}
C {lab_pin.sym} 2020 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2020 200 0 0 {name=l56 lab=vdd}
T {inverter pull-up, 2 x the NMOS} 2080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l1217 lab=up2}
C {lab_pin.sym} 1980 -300 0 0 {name=l1218 lab=vdd}
C {lab_pin.sym} 2020 -270 0 0 {name=l1219 lab=off2}
C {lab_pin.sym} 2020 -300 0 0 {name=l1220 lab=vss}
T {clamp, as bit 0} 2080 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -500 0 0 {name=MB2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 0 {name=l1221 lab=off2}
C {lab_pin.sym} 1980 -500 0 0 {name=l1222 lab=vdd}
C {lab_pin.sym} 2020 -470 0 0 {name=l1223 lab=vss}
C {lab_pin.sym} 2020 -500 0 0 {name=l1224 lab=vss}
T {bleed, as bit 0} 2080 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CP2 model=cap_cmim w=7.77u l=7.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 2000 430 0 0 {name=l58 lab=a2}
T {sized for 4 x bit 0's step on the extracted bank} 2080 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MS2A l=0.13u w=28u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 2 1 {name=MS2B l=0.13u w=28u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 970 0 0 {name=l1004 lab=a2}
C {lab_pin.sym} 1680 1000 0 0 {name=l1005 lab=band2}
C {lab_pin.sym} 1720 1030 0 0 {name=l1006 lab=b2}
C {lab_pin.sym} 1720 1000 0 0 {name=l1007 lab=vss}
C {lab_pin.sym} 2020 570 0 0 {name=l59 lab=a2}
C {lab_pin.sym} 1980 600 0 0 {name=l60 lab=band2}
C {lab_pin.sym} 2020 630 0 0 {name=l61 lab=b2}
C {lab_pin.sym} 2020 600 0 0 {name=l62 lab=vss}
T {switch, 4 x bit 0, two rows of 10 fingers, the second drawn with a and b swapped so both sides see equal junctions} 2080 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CN2 model=cap_cmim w=7.77u l=7.77u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 2000 830 0 0 {name=l64 lab=b2}
T {matched to CP2} 2080 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 400 0 0 {name=RA2 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 370 0 0 {name=l65 lab=a2}
C {lab_pin.sym} 2300 430 0 0 {name=l66 lab=off2}
T {bias, 1/4 of bit 0 down to 2 squares} 2380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 800 0 0 {name=RB2 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 770 0 0 {name=l67 lab=b2}
C {lab_pin.sym} 2300 830 0 0 {name=l68 lab=off2}
T {matched to RA2} 2380 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MN3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l73 lab=off3}
C {lab_pin.sym} 2980 0 0 0 {name=l74 lab=band3}
C {lab_pin.sym} 3020 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l76 lab=vss}
T {inverter, 8 x bit 0 up to 4 um} 3080 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MP3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 230 0 0 {name=l77 lab=up3}
C {lab_pin.sym} 2980 200 0 0 {name=l78 lab=band3}
C {lab_pin.sym} 3020 170 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 3020 200 0 0 {name=l80 lab=vdd}
T {inverter pull-up, 2 x the NMOS} 3080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=MC3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l1225 lab=up3}
C {lab_pin.sym} 2980 -300 0 0 {name=l1226 lab=vdd}
C {lab_pin.sym} 3020 -270 0 0 {name=l1227 lab=off3}
C {lab_pin.sym} 3020 -300 0 0 {name=l1228 lab=vss}
T {clamp, 4 um for the bit's lower bias resistance} 3080 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -500 0 0 {name=MB3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 0 {name=l1229 lab=off3}
C {lab_pin.sym} 2980 -500 0 0 {name=l1230 lab=vdd}
C {lab_pin.sym} 3020 -470 0 0 {name=l1231 lab=vss}
C {lab_pin.sym} 3020 -500 0 0 {name=l1232 lab=vss}
T {bleed, as bit 0} 3080 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 400 0 0 {name=CP3 model=cap_cmim w=10.929u l=10.929u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 3000 430 0 0 {name=l82 lab=a3}
T {sized for 8 x bit 0's step on the extracted bank} 3080 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MS3A l=0.13u w=56u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1000 2 1 {name=MS3B l=0.13u w=56u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 970 0 0 {name=l1008 lab=a3}
C {lab_pin.sym} 2680 1000 0 0 {name=l1009 lab=band3}
C {lab_pin.sym} 2720 1030 0 0 {name=l1010 lab=b3}
C {lab_pin.sym} 2720 1000 0 0 {name=l1011 lab=vss}
C {lab_pin.sym} 3020 570 0 0 {name=l83 lab=a3}
C {lab_pin.sym} 2980 600 0 0 {name=l84 lab=band3}
C {lab_pin.sym} 3020 630 0 0 {name=l85 lab=b3}
C {lab_pin.sym} 3020 600 0 0 {name=l86 lab=vss}
T {switch, 8 x bit 0, two rows of 20 fingers, a and b swapped in the second} 3080 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 800 0 0 {name=CN3 model=cap_cmim w=10.929u l=10.929u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 770 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 3000 830 0 0 {name=l88 lab=b3}
T {matched to CP3} 3080 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 400 0 0 {name=RA3 w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 370 0 0 {name=l89 lab=a3}
C {lab_pin.sym} 3300 430 0 0 {name=l90 lab=off3}
T {bias, 1/8 of bit 0 down to 2 squares} 3380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 800 0 0 {name=RB3 w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 770 0 0 {name=l91 lab=b3}
C {lab_pin.sym} 3300 830 0 0 {name=l92 lab=off3}
T {matched to RA3} 3380 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l97 lab=off4}
C {lab_pin.sym} 3980 0 0 0 {name=l98 lab=band4}
C {lab_pin.sym} 4020 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 4020 0 0 0 {name=l100 lab=vss}
T {inverter, 16 x bit 0 up to 4 um} 4080 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 200 0 0 {name=MP4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 230 0 0 {name=l101 lab=up4}
C {lab_pin.sym} 3980 200 0 0 {name=l102 lab=band4}
C {lab_pin.sym} 4020 170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 4020 200 0 0 {name=l104 lab=vdd}
T {inverter pull-up, 2 x the NMOS} 4080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -300 0 0 {name=MC4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -330 0 0 {name=l1233 lab=up4}
C {lab_pin.sym} 3980 -300 0 0 {name=l1234 lab=vdd}
C {lab_pin.sym} 4020 -270 0 0 {name=l1235 lab=off4}
C {lab_pin.sym} 4020 -300 0 0 {name=l1236 lab=vss}
T {clamp, 8 um, as wide as the pull-up} 4080 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -500 0 0 {name=MB4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -530 0 0 {name=l1237 lab=off4}
C {lab_pin.sym} 3980 -500 0 0 {name=l1238 lab=vdd}
C {lab_pin.sym} 4020 -470 0 0 {name=l1239 lab=vss}
C {lab_pin.sym} 4020 -500 0 0 {name=l1240 lab=vss}
T {bleed, as bit 0} 4080 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 400 0 0 {name=CP4 model=cap_cmim w=15.479u l=15.479u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 370 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 4000 430 0 0 {name=l106 lab=a4}
T {sized for 16 x bit 0's step on the extracted bank} 4080 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=MS4A l=0.13u w=56u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1000 2 1 {name=MS4B l=0.13u w=56u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 970 0 0 {name=l1012 lab=a4}
C {lab_pin.sym} 3680 1000 0 0 {name=l1013 lab=band4}
C {lab_pin.sym} 3720 1030 0 0 {name=l1014 lab=b4}
C {lab_pin.sym} 3720 1000 0 0 {name=l1015 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1300 0 0 {name=MS4C l=0.13u w=56u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1270 0 0 {name=l1016 lab=a4}
C {lab_pin.sym} 3680 1300 0 0 {name=l1017 lab=band4}
C {lab_pin.sym} 3720 1330 0 0 {name=l1018 lab=b4}
C {lab_pin.sym} 3720 1300 0 0 {name=l1019 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1600 2 1 {name=MS4D l=0.13u w=56u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1570 0 0 {name=l1020 lab=a4}
C {lab_pin.sym} 3680 1600 0 0 {name=l1021 lab=band4}
C {lab_pin.sym} 3720 1630 0 0 {name=l1022 lab=b4}
C {lab_pin.sym} 3720 1600 0 0 {name=l1023 lab=vss}
C {lab_pin.sym} 4020 570 0 0 {name=l107 lab=a4}
C {lab_pin.sym} 3980 600 0 0 {name=l108 lab=band4}
C {lab_pin.sym} 4020 630 0 0 {name=l109 lab=b4}
C {lab_pin.sym} 4020 600 0 0 {name=l110 lab=vss}
T {switch, 16 x bit 0, four rows of 20 fingers, a and b swapped in alternate rows} 4080 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 800 0 0 {name=CN4 model=cap_cmim w=15.479u l=15.479u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 770 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 4000 830 0 0 {name=l112 lab=b4}
T {matched to CP4} 4080 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4300 400 0 0 {name=RA4 w=0.5u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4300 370 0 0 {name=l113 lab=a4}
C {lab_pin.sym} 4300 430 0 0 {name=l114 lab=off4}
T {bias, 1/16 of bit 0 down to 2 squares} 4380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4300 800 0 0 {name=RB4 w=0.5u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4300 770 0 0 {name=l115 lab=b4}
C {lab_pin.sym} 4300 830 0 0 {name=l116 lab=off4}
T {matched to RA4} 4380 770 0 0 0.2 0.2 {}
