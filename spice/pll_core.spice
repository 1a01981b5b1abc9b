.subckt pll_core vdd vss ref_in clk_out cnt_clk logic_clk pd cp_en frc_mid frc_lo frc_hi
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0

* BIAS
xbias vdd vss pd ib_cp ib_vf ib_div ib_osc pll_bias

* PHASE DETECTOR, PUMP, FILTER
xpfd vdd vss ref_in fb up upb dn dnb pll_pfd
xcp vdd vss ib_cp cp_en up upb dn dnb icp4 icp3 icp2 icp1 icp0 vctrl pll_cp
xlf vctrl vss pll_lf
xvf vdd vss ib_vf frc_mid frc_lo frc_hi vctrl pll_vforce

* OSCILLATOR
xosc vdd vss ib_osc vctrl outp outn band4 band3 band2 band1 band0 pll_osc

* DIVIDERS
xdiv2 vdd vss ib_div outp outn d2p d2n pll_div2
xbuf_out vdd vss d2p d2n clk_out pll_cml2cmos
xbuf_fb vdd vss d2n d2p d2cmos pll_cml2cmos
xdiv16 vdd vss d2cmos fb pll_div16
xcnt vdd vss fb cnt_clk pll_tspc_div2
xlogic vdd vss ref_in logic_clk pll_tspc_div2
.ends pll_core
