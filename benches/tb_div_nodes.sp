* node swings of the first two pll_div16 stages at the oscillator's largest swing

* STIMULUS
* The chain of tb_div.sp at swing_max alone, at the lowest rate, where the first stage runs at 2.15 GHz.
.param fin=4.3e9 swing_max=0.54 vcm={vdd/2}

vbias vbias 0 {vdd}
vload vdd_load 0 {vdd}
vbigp bigp0 0 sin({vcm} {swing_max} {fin})
vbign bign0 0 sin({vcm} {-swing_max} {fin})
rbigp bigp0 bigp 50
rbign bign0 bign 50

* BIAS
xbias vbias 0 0 ib_cp ib_vf ib ib_osc pll_bias
xcp ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1
xvf ib_vf ib_vf 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1
xosc ib_osc ib_osc vbias vbias sg13_lv_pmos w=20u l=0.5u ng=5 m=1
ikick big2p 0 pulse(0 1m 0.3n 20p 20p 100p 1)

* DIVIDER CHAIN
xbig vdd_load 0 ib bigp bign big2p big2n pll_div2
xbigout vdd_load 0 big2p big2n big_out pll_cml2cmos
xbigfb vdd_load 0 big2n big2p big_fb pll_cml2cmos
cbig big_out 0 100f
xbig16 vdd_load 0 big_fb big16 pll_div16
cbig16 big16 0 5f

.option method=trap rshunt=1e12
.tran 4p 14n

* EXTREMES AFTER 8 NS
.meas tran fb_in_max max v(big_fb) from=8n to=14n
.meas tran fb_in_min min v(big_fb) from=8n to=14n
.meas tran ci_max max v(xbig16.x1.ci) from=8n to=14n
.meas tran ci_min min v(xbig16.x1.ci) from=8n to=14n
.meas tran clkb_max max v(xbig16.x1.clkb) from=8n to=14n
.meas tran clkb_min min v(xbig16.x1.clkb) from=8n to=14n
.meas tran ck_max max v(xbig16.x1.ck) from=8n to=14n
.meas tran ck_min min v(xbig16.x1.ck) from=8n to=14n
.meas tran m_max max v(xbig16.x1.m) from=8n to=14n
.meas tran m_min min v(xbig16.x1.m) from=8n to=14n
.meas tran mb_max max v(xbig16.x1.mb) from=8n to=14n
.meas tran mb_min min v(xbig16.x1.mb) from=8n to=14n
.meas tran mk_max max v(xbig16.x1.mk) from=8n to=14n
.meas tran mk_min min v(xbig16.x1.mk) from=8n to=14n
.meas tran s_max max v(xbig16.x1.s) from=8n to=14n
.meas tran s_min min v(xbig16.x1.s) from=8n to=14n
.meas tran sb_max max v(xbig16.x1.sb) from=8n to=14n
.meas tran sb_min min v(xbig16.x1.sb) from=8n to=14n
.meas tran d_max max v(xbig16.x1.d) from=8n to=14n
.meas tran d_min min v(xbig16.x1.d) from=8n to=14n
.meas tran div2_max max v(xbig16.div2) from=8n to=14n
.meas tran div2_min min v(xbig16.div2) from=8n to=14n
.meas tran m2_max max v(xbig16.x2.m) from=8n to=14n
.meas tran m2_min min v(xbig16.x2.m) from=8n to=14n
.meas tran s2_max max v(xbig16.x2.s) from=8n to=14n
.meas tran s2_min min v(xbig16.x2.s) from=8n to=14n
