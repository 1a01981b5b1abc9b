.subckt pll_div16 vdd vss in out
x1 vdd vss in div2 pll_tspc_div2
x2 vdd vss div2 div4 pll_tspc_div2
x3 vdd vss div4 div8 pll_tspc_div2
x4 vdd vss div8 out pll_tspc_div2
.ends pll_div16
