.subckt pll_osc vdd vss ib vctrl outp outn band4 band3 band2 band1 band0
xvco vdd vss ib vctrl outp outn pll_vco
xbank vdd vss outp outn band4 band3 band2 band1 band0 pll_bank
xcoil outp outn vss pll_coil
.ends pll_osc
