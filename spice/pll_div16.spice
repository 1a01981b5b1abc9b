.subckt pll_div16 vdd vss ib inp inn out
x1 vdd vss ib inp inn div2p div2n pll_cmldiv2
x2 vdd vss ib div2p div2n div4p div4n pll_cmldiv2_low
x3 vdd vss ib div4p div4n div8p div8n pll_cmldiv2_low
x4 vdd vss ib div8p div8n div16p div16n pll_cmldiv2_low
xcmos vdd vss ib div16p div16n out pll_cml2cmos_slow
.ends pll_div16
