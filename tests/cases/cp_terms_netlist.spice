.subckt pll_bias vdd vss ib
XM1 ib ib vss vss sg13_lv_nmos w=2u l=2u ng=2 m=1
.ends

.subckt pll_cp vdd vss out
XM26 xu upon out vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XM54 a0 b0 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM55 a1 b1 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM56 a2 b2 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM57 a3 b3 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM58 a4 b4 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM60 a5 b5 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM61 a6 b6 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM62 a7 b7 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM63 a8 b8 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM64 a9 b9 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM65 a10 b10 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM66 a11 b11 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM67 a12 b12 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM68 a13 b13 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM69 a14 b14 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM70 a15 b15 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM71 a16 b16 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM72 a17 b17 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM73 a18 b18 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM74 a19 b19 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XC12 a20 b20 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XR1 a21 b21 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XC1 dump vss cap_cmim w=25e-6 l=25e-6 m=1
.ends
