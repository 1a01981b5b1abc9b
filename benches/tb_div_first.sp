* count of the first pll_div16 stage at 6 GHz and the least swing
.param fin=6e9 swing_min=0.30 vcm={vdd/2}
vbias vbias 0 {vdd}
vload vdd_load 0 {vdd}
vclkp tankp 0 sin({vcm} {swing_min} {fin})
vclkn tankn 0 sin({vcm} {-swing_min} {fin})
rclkp tankp clkp 50
rclkn tankn clkn 50
xbias vbias 0 0 ib_cp ib_vf ib ib_osc pll_bias
xcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1
xvf ib_vf ib_vf 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1
xosc ib_osc ib_osc vbias vbias sg13_lv_pmos w=20u l=0.5u ng=5 m=1
.ic v(div2p)={vdd - 0.1} v(div2n)={vdd - 0.5}
.ic v(xdiv16.div2p)={vdd} v(xdiv16.div2n)={vdd - 0.4} v(xdiv16.div4p)={vdd} v(xdiv16.div4n)={vdd - 0.4}
.ic v(xdiv16.div8p)={vdd} v(xdiv16.div8n)={vdd - 0.4} v(xdiv16.div16p)={vdd} v(xdiv16.div16n)={vdd - 0.4}
xdiv2 vdd_load 0 ib clkp clkn div2p div2n pll_div2
xout vdd_load 0 div2p div2n clk_out pll_cml2cmos
cwire clk_out 0 100f
xdiv16 vdd_load 0 ib div2p div2n fb pll_div16
ccnt fb 0 5f
.option method=trap rshunt=1e12
.tran 3.3p 14n
.meas tran d1 when v(xdiv16.div2p)=v(xdiv16.div2n) rise=1 td=8n
.meas tran d2 when v(xdiv16.div2p)=v(xdiv16.div2n) rise=6 td=8n
.meas tran ratio param='(d2 - d1) * fin / 5'
