* divider chain at the nominal 5 GHz, duty cycle of clk_out at every corner

* STIMULUS
* The tank is modelled by a sine of 0.6 V a side, the low end of its swing.
.param fin=5e9
.param amp=0.6 vcm={vdd/2} settle=8n
.param tstop={settle + 5 * 32 / fin}

vbias vbias 0 {vdd}
vdiv2 vdd_div2 0 {vdd}
vout vdd_out 0 {vdd}
vdiv16 vdd_div16 0 {vdd}
vload vdd_load 0 {vdd}

vclkp tankp 0 sin({vcm} {amp} {fin})
vclkn tankn 0 sin({vcm} {-amp} {fin})
rclkp tankp clkp 50
rclkn tankn clkn 50

* BIAS
* The other outputs feed diodes sized as the input devices of pll_cp, pll_vforce and pll_vco.
xbias vbias 0 0 ib_cp ib_vf ib_div ib_osc pll_bias
vmib ib_div ib 0
xcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1
xvf ib_vf ib_vf 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1
xosc ib_osc ib_osc vbias vbias sg13_lv_pmos w=20u l=0.5u ng=5 m=1

* A noiseless simulation can leave a current-mode divider balanced for ever, so every stage starts with its
* outputs apart
.ic v(div2p)={vdd - 0.1} v(div2n)={vdd - 0.5}
.ic v(xdiv16.div2p)={vdd} v(xdiv16.div2n)={vdd - 0.4} v(xdiv16.div4p)={vdd} v(xdiv16.div4n)={vdd - 0.4}
.ic v(xdiv16.div8p)={vdd} v(xdiv16.div8n)={vdd - 0.4} v(xdiv16.div16p)={vdd} v(xdiv16.div16n)={vdd - 0.4}

* DIVIDER CHAIN
xdiv2 vdd_div2 0 ib clkp clkn div2p div2n pll_div2
xout vdd_out 0 div2p div2n clk_out pll_cml2cmos
xdiv16 vdd_div16 0 ib div2p div2n fb pll_div16

* LOADS
cwire clk_out 0 100f
xbuf clk_buf clk_out vdd_load 0 sg13g2_buf_4
ccnt fb 0 5f
xcnt vdd_load 0 fb cnt_clk pll_toggle

* The TSPC flops leave nodes without a DC path, and at -40 C the operating point does not
* converge without a weak path to ground, so every node gets 1 Tohm.
.option method=trap rshunt=1e12
.tran {0.02 / fin} {tstop}

* DIVISION RATIOS
.meas tran a1 when v(div2p)=v(div2n) rise=1 td={settle}
.meas tran a2 when v(div2p)=v(div2n) rise=21 td={settle}
.meas tran ratio_div2 param='(a2 - a1) / 20 * fin'
.meas tran b1 when v(clk_out)={vdd/2} rise=1 td={settle}
.meas tran b2 when v(clk_out)={vdd/2} rise=21 td={settle}
.meas tran b3 when v(clk_out)={vdd/2} fall=1 td={settle}
.meas tran ratio_clk_out param='(b2 - b1) / 20 * fin'
.meas tran duty_clk_out param='(b3 - b1) * fin / 2 - floor((b3 - b1) * fin / 2)'
.meas tran d1 when v(xdiv16.div2p)=v(xdiv16.div2n) rise=1 td={settle}
.meas tran d2 when v(xdiv16.div2p)=v(xdiv16.div2n) rise=11 td={settle}
.meas tran ratio_stage1 param='(d2 - d1) / 10 * fin'
.meas tran e1 when v(xdiv16.div4p)=v(xdiv16.div4n) rise=1 td={settle}
.meas tran e2 when v(xdiv16.div4p)=v(xdiv16.div4n) rise=9 td={settle}
.meas tran ratio_stage2 param='(e2 - e1) / 8 * fin'
.meas tran f1 when v(xdiv16.div8p)=v(xdiv16.div8n) rise=1 td={settle}
.meas tran f2 when v(xdiv16.div8p)=v(xdiv16.div8n) rise=5 td={settle}
.meas tran ratio_stage3 param='(f2 - f1) / 4 * fin'
.meas tran g3 when v(fb)={vdd/2} fall=1 td={settle}
.meas tran g1 when v(fb)={vdd/2} rise=1 td={settle}
.meas tran g2 when v(fb)={vdd/2} rise=4 td={settle}
.meas tran ratio_div32 param='(g2 - g1) / 3 * fin'
.meas tran duty_fb param='(g3 - g1) * fin / 32 - floor((g3 - g1) * fin / 32)'
.meas tran h1 when v(cnt_clk)={vdd/2} rise=1 td={settle}
.meas tran h2 when v(cnt_clk)={vdd/2} rise=2 td={settle}
.meas tran ratio_div64 param='(h2 - h1) * fin'

* SWINGS
.meas tran div2_high max v(div2p) from={settle} to={tstop}
.meas tran div2_low min v(div2p) from={settle} to={tstop}
.meas tran clk_out_high max v(clk_out) from={settle} to={tstop}
.meas tran clk_out_low min v(clk_out) from={settle} to={tstop}

* SUPPLY CURRENTS (mA), over the last five fb periods
.meas tran i_div2 avg i(vdiv2) from={settle} to={tstop}
.meas tran i_out avg i(vout) from={settle} to={tstop}
.meas tran i_div16 avg i(vdiv16) from={settle} to={tstop}
.meas tran i_ib avg i(vmib) from={settle} to={tstop}
.meas tran ma_div2 param='-1000 * i_div2'
.meas tran ma_cml2cmos_out param='-1000 * i_out'
.meas tran ma_div16 param='-1000 * i_div16'
.meas tran ua_ib param='1e6 * i_ib'
