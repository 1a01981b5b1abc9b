v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
T {R1} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1A w=2u l=41.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=r1a}
T {w for matching and flicker, l for 21.8 kohm at typical} 60 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R1B w=2u l=41.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 90 0 0 {name=l5 lab=r1a}
C {lab_pin.sym} 0 150 0 0 {name=l6 lab=r1b}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R1C w=2u l=41.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 210 0 0 {name=l7 lab=r1b}
C {lab_pin.sym} 0 270 0 0 {name=l8 lab=r1c}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=R1D w=2u l=41.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 330 0 0 {name=l9 lab=r1c}
C {lab_pin.sym} 0 390 0 0 {name=l10 lab=c1}
T {C1} 300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1A model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=c1}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=vss}
T {twelve units of 1.10 pF, twelve times the whole C2 on vctrl at typical} 360 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=C1B model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l13 lab=c1}
C {lab_pin.sym} 450 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1C model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=c1}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C1D model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 750 -30 0 0 {name=l17 lab=c1}
C {lab_pin.sym} 750 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1E model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=c1}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 0 0 0 {name=C1F model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 0 {name=l21 lab=c1}
C {lab_pin.sym} 1050 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 160 0 0 {name=C1G model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 300 130 0 0 {name=l23 lab=c1}
C {lab_pin.sym} 300 190 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 160 0 0 {name=C1H model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 450 130 0 0 {name=l25 lab=c1}
C {lab_pin.sym} 450 190 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 160 0 0 {name=C1I model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 130 0 0 {name=l27 lab=c1}
C {lab_pin.sym} 600 190 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 160 0 0 {name=C1J model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 750 130 0 0 {name=l29 lab=c1}
C {lab_pin.sym} 750 190 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 160 0 0 {name=C1K model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l31 lab=c1}
C {lab_pin.sym} 900 190 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 160 0 0 {name=C1L model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 130 0 0 {name=l33 lab=c1}
C {lab_pin.sym} 1050 190 0 0 {name=l34 lab=vss}
T {C2} 300 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C2 model=cap_cmim w=21.1u l=21.1u m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l35 lab=vctrl}
C {lab_pin.sym} 300 530 0 0 {name=l36 lab=vss}
T {0.69 pF, C1/12 at typical less the 0.41 pF that pll_cp, pll_vforce and the varactors add on vctrl} 360 480 0 0 0.15 0.15 {}
