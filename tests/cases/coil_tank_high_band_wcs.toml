# Highest band above 5.1 GHz at typical and bcs only
[capacitance]
fixed = 0.25
varactor = 0.08
bank_off = 0.48
bank_on = 0.77

[bank]
cmim_share = 0.9

[cap_corner]
bcs = -0.10
wcs = 0.10
