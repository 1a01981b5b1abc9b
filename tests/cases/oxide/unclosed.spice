* thin-oxide scan, a subcircuit that never closes
.subckt broken a b
xm1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
x2 a b 0 0 sg13_lv_nmos w=1u l=0.13u
