# Bank too small to reach below 4.9 GHz at any corner
[capacitance]
fixed = 0.25
varactor = 0.08
bank_off = 0.31
bank_on = 0.45

[bank]
cmim_share = 0.9

[cap_corner]
bcs = -0.10
wcs = 0.10
