[capacitance]
fixed = 0.25
varactor = 0.08
bank_off = 0.31 pF
bank_on = 0.77
[bank
cmim_share = 0.9
