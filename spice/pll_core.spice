* Needs the kit's sg13g2_stdcell library for the clock buffers
.subckt pll_core vdd vss ref_in clk_out cnt_clk logic_clk pd cp_en frc_mid frc_lo frc_hi
+ band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0

* BIAS
xbias vdd vss pd ib_cp ib_vf ib_div ib_osc pll_bias

* DETECTOR INPUTS
* Both detector inputs come through the same kit buffer with the same load, so they see the same edge rate
* whatever drives ref_in and whatever the last divider stage gives.
xref_det ref_det ref_in vdd vss sg13g2_buf_2
xfb_det fb_det fb vdd vss sg13g2_buf_2
xref_wire ref_det vss cparasitic C=3f   ; estimate, equal on both inputs
xfb_wire fb_det vss cparasitic C=3f

* PHASE DETECTOR, PUMP, FILTER
xpfd vdd vss ref_det fb_det up upb dn dnb pll_pfd
xcp vdd vss ib_cp cp_en up upb dn dnb icp4 icp3 icp2 icp1 icp0 vctrl pll_cp
xlf vctrl vss pll_lf
xvf vdd vss ib_vf frc_mid frc_lo frc_hi vctrl pll_vforce

* OSCILLATOR
xosc vdd vss ib_osc vctrl outp outn band4 band3 band2 band1 band0 pll_osc

* DIVIDERS
xdiv2 vdd vss ib_div outp outn d2p d2n pll_div2
xbuf_out vdd vss d2p d2n clk_out pll_cml2cmos
xdiv16 vdd vss ib_div d2p d2n fb pll_div16

* DIVIDE-BY-2 TAPS
* A flop's clock input loads its driver differently in each state, so the taps hang behind buffers of their own
* and ref_in and fb each see two fixed buffer inputs.
xref_tap ref_tap ref_in vdd vss sg13g2_buf_1
xfb_tap fb_tap fb vdd vss sg13g2_buf_1
xlogic vdd vss ref_tap logic_clk pll_toggle
xcnt vdd vss fb_tap cnt_clk pll_toggle
.ends pll_core
