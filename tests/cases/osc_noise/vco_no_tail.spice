.subckt pll_vco vdd vss ib vctrl outp outn
XMP1 outp outn vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 m=1
XMP2 outn outp vdd vdd sg13_lv_pmos w=50u l=0.13u ng=25 m=1
XMN1 outp outn vss vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1
XMN2 outn outp vss vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1
.ends
