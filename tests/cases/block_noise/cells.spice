.subckt flop vdd vss clk out
XM7 q n2 vdd vdd sg13_lv_pmos w=2u l=0.13u
+ ng=1 m=1
XM8 q clk x3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM9 x3 n2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XM4 n2 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM10 out q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XM11 out q vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XR1 out vss vss rppd w=0.5e-6 l=30e-6 m=1 b=0
.ends
