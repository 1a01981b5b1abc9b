v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fb}
C {opin.sym} -400 160 0 0 {name=p5 lab=up}
C {opin.sym} -400 200 0 0 {name=p6 lab=upb}
C {opin.sym} -400 240 0 0 {name=p7 lab=dn}
C {opin.sym} -400 280 0 0 {name=p8 lab=dnb}
T {REFERENCE FLOP} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1u l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=hu}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {precharge of x, off the timed paths} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP2u l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=xu}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 20 90 0 1 {name=l15 lab=hu}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MN1u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=xu}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=vss}
T {discharges x and the large MP3, MN3 gates} 60 220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP3u l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l21 lab=qu}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=xu}
C {lab_pin.sym} 320 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=vdd}
T {clears q, part of the reset loop} 360 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MN2u l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l25 lab=qu}
C {lab_pin.sym} 280 120 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 320 150 0 1 {name=l27 lab=eu}
C {lab_pin.sym} 320 120 0 1 {name=l28 lab=vss}
T {strong, so q settles well inside the overlap} 360 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MN3u l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l29 lab=eu}
C {lab_pin.sym} 280 240 0 0 {name=l30 lab=xu}
C {lab_pin.sym} 320 270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 240 0 1 {name=l32 lab=vss}
T {UP AND UPB} 600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPAu l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l33 lab=yu}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=qu}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vdd}
T {light load on the dynamic node} 660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MNAu l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l37 lab=yu}
C {lab_pin.sym} 580 120 0 0 {name=l38 lab=qu}
C {lab_pin.sym} 620 150 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPDu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l41 lab=zu}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=yu}
C {lab_pin.sym} 920 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=vdd}
T {taper, fan-out of two} 960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MNDu l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l45 lab=zu}
C {lab_pin.sym} 880 120 0 0 {name=l46 lab=yu}
C {lab_pin.sym} 920 150 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 120 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPCu l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=up}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=zu}
C {lab_pin.sym} 1220 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l52 lab=vdd}
T {drives the pump's 4u NAND input and the keeper, about 15 fF} 1260 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MNCu l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l53 lab=up}
C {lab_pin.sym} 1180 120 0 0 {name=l54 lab=zu}
C {lab_pin.sym} 1220 150 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPEu l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l57 lab=wu}
C {lab_pin.sym} 580 300 0 0 {name=l58 lab=qu}
C {lab_pin.sym} 620 270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 300 0 1 {name=l60 lab=vdd}
T {weak, so upb switches with up instead of one stage ahead} 660 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MNEu l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 1 {name=l61 lab=wu}
C {lab_pin.sym} 580 420 0 0 {name=l62 lab=qu}
C {lab_pin.sym} 620 450 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 420 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MPBu l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l65 lab=upb}
C {lab_pin.sym} 880 300 0 0 {name=l66 lab=wu}
C {lab_pin.sym} 920 270 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l68 lab=vdd}
T {drives the pump's NOR input and the keeper, about 15 fF} 960 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=MNBu l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 390 0 1 {name=l69 lab=upb}
C {lab_pin.sym} 880 420 0 0 {name=l70 lab=wu}
C {lab_pin.sym} 920 450 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 420 0 1 {name=l72 lab=vss}
T {FEEDBACK FLOP} 0 500 0 0 0.3 0.3 {}
T {same sizes as the reference side, so UP and DN match} 0 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP1d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=hd}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 20 570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=MP2d l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l77 lab=xd}
C {lab_pin.sym} -20 720 0 0 {name=l78 lab=fb}
C {lab_pin.sym} 20 690 0 1 {name=l79 lab=hd}
C {lab_pin.sym} 20 720 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MN1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l81 lab=xd}
C {lab_pin.sym} -20 840 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 20 870 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP3d l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l85 lab=qd}
C {lab_pin.sym} 280 600 0 0 {name=l86 lab=xd}
C {lab_pin.sym} 320 570 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 320 600 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=MN2d l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l89 lab=qd}
C {lab_pin.sym} 280 720 0 0 {name=l90 lab=fb}
C {lab_pin.sym} 320 750 0 1 {name=l91 lab=ed}
C {lab_pin.sym} 320 720 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 840 0 0 {name=MN3d l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 810 0 1 {name=l93 lab=ed}
C {lab_pin.sym} 280 840 0 0 {name=l94 lab=xd}
C {lab_pin.sym} 320 870 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 320 840 0 1 {name=l96 lab=vss}
T {DN AND DNB} 600 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPAd l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l97 lab=yd}
C {lab_pin.sym} 580 600 0 0 {name=l98 lab=qd}
C {lab_pin.sym} 620 570 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=MNAd l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l101 lab=yd}
C {lab_pin.sym} 580 720 0 0 {name=l102 lab=qd}
C {lab_pin.sym} 620 750 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 620 720 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MPDd l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l105 lab=zd}
C {lab_pin.sym} 880 600 0 0 {name=l106 lab=yd}
C {lab_pin.sym} 920 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=MNDd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l109 lab=zd}
C {lab_pin.sym} 880 720 0 0 {name=l110 lab=yd}
C {lab_pin.sym} 920 750 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 920 720 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPCd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l113 lab=dn}
C {lab_pin.sym} 1180 600 0 0 {name=l114 lab=zd}
C {lab_pin.sym} 1220 570 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MNCd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l117 lab=dn}
C {lab_pin.sym} 1180 720 0 0 {name=l118 lab=zd}
C {lab_pin.sym} 1220 750 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1220 720 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MPEd l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l121 lab=wd}
C {lab_pin.sym} 580 900 0 0 {name=l122 lab=qd}
C {lab_pin.sym} 620 870 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 620 900 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1020 0 0 {name=MNEd l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 990 0 1 {name=l125 lab=wd}
C {lab_pin.sym} 580 1020 0 0 {name=l126 lab=qd}
C {lab_pin.sym} 620 1050 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 620 1020 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MPBd l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l129 lab=dnb}
C {lab_pin.sym} 880 900 0 0 {name=l130 lab=wd}
C {lab_pin.sym} 920 870 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 920 900 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1020 0 0 {name=MNBd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 990 0 1 {name=l133 lab=dnb}
C {lab_pin.sym} 880 1020 0 0 {name=l134 lab=wd}
C {lab_pin.sym} 920 1050 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 920 1020 0 1 {name=l136 lab=vss}
T {RESET} 1700 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MPR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l137 lab=hr1}
C {lab_pin.sym} 1680 0 0 0 {name=l138 lab=qu}
C {lab_pin.sym} 1720 -30 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l140 lab=vdd}
T {fast NOR, the delay stage after it sets the overlap} 1760 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 120 0 0 {name=MPR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 150 0 1 {name=l141 lab=rst_nor}
C {lab_pin.sym} 1680 120 0 0 {name=l142 lab=qd}
C {lab_pin.sym} 1720 90 0 1 {name=l143 lab=hr1}
C {lab_pin.sym} 1720 120 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l145 lab=hr2}
C {lab_pin.sym} 1980 0 0 0 {name=l146 lab=qd}
C {lab_pin.sym} 2020 -30 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l148 lab=vdd}
T {inputs swapped, so both flops see the same load} 2060 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=MPR4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 1 {name=l149 lab=rst_nor}
C {lab_pin.sym} 1980 120 0 0 {name=l150 lab=qu}
C {lab_pin.sym} 2020 90 0 1 {name=l151 lab=hr2}
C {lab_pin.sym} 2020 120 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MNR1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l153 lab=rst_nor}
C {lab_pin.sym} 1680 300 0 0 {name=l154 lab=qu}
C {lab_pin.sym} 1720 330 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNR2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l157 lab=rst_nor}
C {lab_pin.sym} 1980 300 0 0 {name=l158 lab=qd}
C {lab_pin.sym} 2020 330 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 300 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 270 0 0 {name=l161 lab=rst}
C {lab_pin.sym} 2300 330 0 0 {name=l162 lab=vss}
T {estimate, rst wire across both flops} 2360 280 0 0 0.15 0.15 {}
T {KEEPERS} 1400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MX1u l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l301 lab=up}
C {lab_pin.sym} 1420 30 0 1 {name=l302 lab=upb}
C {lab_pin.sym} 1420 0 0 1 {name=l303 lab=vdd}
T {cross-coupled, a third of the output stage, so up and upb cross nearer mid-rail} 1460 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MX2u l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l304 lab=upb}
C {lab_pin.sym} 1380 120 0 0 {name=l305 lab=up}
C {lab_pin.sym} 1420 150 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 1420 120 0 1 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MX3u l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l309 lab=upb}
C {lab_pin.sym} 1420 330 0 1 {name=l310 lab=up}
C {lab_pin.sym} 1420 300 0 1 {name=l311 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=MX4u l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 390 0 1 {name=l312 lab=up}
C {lab_pin.sym} 1380 420 0 0 {name=l313 lab=upb}
C {lab_pin.sym} 1420 450 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1420 420 0 1 {name=l315 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MX1d l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l316 lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l317 lab=dn}
C {lab_pin.sym} 1420 630 0 1 {name=l318 lab=dnb}
C {lab_pin.sym} 1420 600 0 1 {name=l319 lab=vdd}
T {cross-coupled, a third of the output stage, so dn and dnb cross nearer mid-rail} 1460 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 720 0 0 {name=MX2d l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l320 lab=dnb}
C {lab_pin.sym} 1380 720 0 0 {name=l321 lab=dn}
C {lab_pin.sym} 1420 750 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 1420 720 0 1 {name=l323 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MX3d l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l325 lab=dnb}
C {lab_pin.sym} 1420 930 0 1 {name=l326 lab=dn}
C {lab_pin.sym} 1420 900 0 1 {name=l327 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1020 0 0 {name=MX4d l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 990 0 1 {name=l328 lab=dn}
C {lab_pin.sym} 1380 1020 0 0 {name=l329 lab=dnb}
C {lab_pin.sym} 1420 1050 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 1420 1020 0 1 {name=l331 lab=vss}
T {RESET DELAY} 2600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPS1 l=0.43u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l340 lab=rstb}
C {lab_pin.sym} 2580 0 0 0 {name=l341 lab=rst_nor}
C {lab_pin.sym} 2620 -30 0 1 {name=l342 lab=vdd}
C {lab_pin.sym} 2620 0 0 1 {name=l343 lab=vdd}
T {long channel, the reset delay at lock: 249 ps of overlap at tt, 361 ps at slow} 2660 -20 0 0 0.15 0.15 {}
T {same as MPS1} 2660 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 120 0 0 {name=MNS1 l=0.43u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 90 0 1 {name=l344 lab=rstb}
C {lab_pin.sym} 2580 120 0 0 {name=l345 lab=rst_nor}
C {lab_pin.sym} 2620 150 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 2620 120 0 1 {name=l347 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=MPS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 330 0 1 {name=l348 lab=rst}
C {lab_pin.sym} 2580 300 0 0 {name=l349 lab=rstb}
C {lab_pin.sym} 2620 270 0 1 {name=l350 lab=vdd}
C {lab_pin.sym} 2620 300 0 1 {name=l351 lab=vdd}
T {sharp edge into the four reset devices, the path at lock} 2660 280 0 0 0.15 0.15 {}
T {in series with MNF, which is on except after an old edge} 2660 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 420 0 0 {name=MNS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 390 0 1 {name=l352 lab=rst}
C {lab_pin.sym} 2580 420 0 0 {name=l353 lab=rstb}
C {lab_pin.sym} 2620 450 0 1 {name=l354 lab=mf}
C {lab_pin.sym} 2620 420 0 1 {name=l355 lab=vss}
T {AGE OF THE FIRST EDGE} 3000 -100 0 0 0.3 0.3 {}
T {SHORT RESET AFTER AN OLD EDGE} 3600 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l400 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l401 lab=qu}
C {lab_pin.sym} 3020 30 0 1 {name=l402 lab=either}
C {lab_pin.sym} 3020 0 0 1 {name=l403 lab=vdd}
T {NAND of the q nodes, minimum, so q keeps its load} 3060 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 120 0 0 {name=MPG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 90 0 1 {name=l404 lab=vdd}
C {lab_pin.sym} 2980 120 0 0 {name=l405 lab=qd}
C {lab_pin.sym} 3020 150 0 1 {name=l406 lab=either}
C {lab_pin.sym} 3020 120 0 1 {name=l407 lab=vdd}
T {same as MPG1} 3060 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MNG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l408 lab=either}
C {lab_pin.sym} 2980 300 0 0 {name=l409 lab=qu}
C {lab_pin.sym} 3020 330 0 1 {name=l410 lab=gn}
C {lab_pin.sym} 3020 300 0 1 {name=l411 lab=vss}
T {same as MPG1} 3060 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 420 0 0 {name=MNG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 390 0 1 {name=l412 lab=gn}
C {lab_pin.sym} 2980 420 0 0 {name=l413 lab=qd}
C {lab_pin.sym} 3020 450 0 1 {name=l414 lab=vss}
C {lab_pin.sym} 3020 420 0 1 {name=l415 lab=vss}
T {same as MPG1} 3060 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MPT1 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l416 lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=l417 lab=either}
C {lab_pin.sym} 3320 30 0 1 {name=l418 lab=either1}
C {lab_pin.sym} 3320 0 0 1 {name=l419 lab=vdd}
T {long channel, half of the age delay} 3360 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 120 0 0 {name=MNT1 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 90 0 1 {name=l420 lab=either1}
C {lab_pin.sym} 3280 120 0 0 {name=l421 lab=either}
C {lab_pin.sym} 3320 150 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 3320 120 0 1 {name=l423 lab=vss}
T {same as MPT1} 3360 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 300 0 0 {name=MPT2 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 1 {name=l424 lab=vdd}
C {lab_pin.sym} 3280 300 0 0 {name=l425 lab=either1}
C {lab_pin.sym} 3320 330 0 1 {name=l426 lab=arm}
C {lab_pin.sym} 3320 300 0 1 {name=l427 lab=vdd}
T {long channel, arm rises 376 ps after the first edge at tt, far behind rst at lock} 3360 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 420 0 0 {name=MNT2 l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 390 0 1 {name=l428 lab=arm}
C {lab_pin.sym} 3280 420 0 0 {name=l429 lab=either1}
C {lab_pin.sym} 3320 450 0 1 {name=l430 lab=vss}
C {lab_pin.sym} 3320 420 0 1 {name=l431 lab=vss}
T {same as MPT2} 3360 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l432 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l433 lab=rst_nor}
C {lab_pin.sym} 3620 30 0 1 {name=l434 lab=fastb}
C {lab_pin.sym} 3620 0 0 1 {name=l435 lab=vdd}
T {pull-up of the NAND2, its rise is off the timed path} 3660 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 120 0 0 {name=MPH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 90 0 1 {name=l436 lab=vdd}
C {lab_pin.sym} 3580 120 0 0 {name=l437 lab=arm}
C {lab_pin.sym} 3620 150 0 1 {name=l438 lab=fastb}
C {lab_pin.sym} 3620 120 0 1 {name=l439 lab=vdd}
T {same as MPH1} 3660 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MNH1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l440 lab=fastb}
C {lab_pin.sym} 3580 300 0 0 {name=l441 lab=rst_nor}
C {lab_pin.sym} 3620 330 0 1 {name=l442 lab=nf}
C {lab_pin.sym} 3620 300 0 1 {name=l443 lab=vss}
T {1u, so fastb falls soon after rst_nor rises} 3660 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 420 0 0 {name=MNH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 390 0 1 {name=l444 lab=nf}
C {lab_pin.sym} 3580 420 0 0 {name=l445 lab=arm}
C {lab_pin.sym} 3620 450 0 1 {name=l446 lab=vss}
C {lab_pin.sym} 3620 420 0 1 {name=l447 lab=vss}
T {arm at the bottom, so nf is discharged before the late edge} 3660 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=MPF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 1 {name=l448 lab=vdd}
C {lab_pin.sym} 3880 0 0 0 {name=l449 lab=fastb}
C {lab_pin.sym} 3920 30 0 1 {name=l450 lab=rst}
C {lab_pin.sym} 3920 0 0 1 {name=l451 lab=vdd}
T {twice MPS2, rst rises quickly once an edge is old} 3960 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 120 0 0 {name=MNF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 90 0 1 {name=l452 lab=mf}
C {lab_pin.sym} 3880 120 0 0 {name=l453 lab=fastb}
C {lab_pin.sym} 3920 150 0 1 {name=l454 lab=vss}
C {lab_pin.sym} 3920 120 0 1 {name=l455 lab=vss}
T {same as MNS2, the release path} 3960 100 0 0 0.15 0.15 {}
