* thin-oxide scan, no sg13_lv device
r1 a 0 1k
x1 a 0 rppd w=1u l=1u
