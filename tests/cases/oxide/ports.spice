* thin-oxide scan, an instance with one node too few for its subcircuit
.subckt cell a b c
xm1 a b c 0 sg13_lv_nmos w=1u l=0.13u
.ends cell
x1 n1 n2 cell
