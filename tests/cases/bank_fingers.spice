* two switch groups and an inverter, as Magic writes them
.subckt cell vdd vss a b g off
X0 a g b vss sg13_lv_nmos ad=1.0p pd=6u as=0.5p ps=3u w=3u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2u w=3u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.13u pre_layout=0
X3 off g vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X4 a off vss rppd l=5u w=0.5u
C0 a b 1.5f
.ends
