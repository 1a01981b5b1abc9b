* pll_div2 at one input rate and 0.4 V a side, for the rate at which it stops dividing

* STIMULUS
* The input rate fin is given on the command line (run_deck.py --param fin=4.3e9).
.param amp=0.4 vcm={vdd/2}

vbias vbias 0 {vdd}
vdiv2 vdd_div2 0 {vdd}
vload vdd_load 0 {vdd}
vfin fin 0 {fin}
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

* Kick one output so that the noiseless simulation leaves the balanced state
ikick div2p 0 pulse(0 1m 0.3n 20p 20p 100p 1)

* DIVIDER AND ITS LOADS
xdiv2 vdd_div2 0 ib clkp clkn div2p div2n pll_div2
xout vdd_load 0 div2p div2n clk_out pll_cml2cmos
* the first stage of pll_div16, as pll_core loads pll_div2, started apart
xfb vdd_load 0 ib div2p div2n fb_p fb_n pll_cmldiv2
.ic v(fb_p)={vdd} v(fb_n)={vdd - 0.4}
cwire clk_out 0 100f
cfb fb_in 0 10f

.option method=trap rshunt=1e12

.control
* The slip is the time of 20 output periods after 8 ns, in input periods, less 40. The step and the stop
* time suit every rate from 3 to 6 GHz.
tran 3p 28n
let f = v(fin)[0]
meas tran a1 when v(div2p)=v(div2n) rise=1 td=8n
meas tran a2 when v(div2p)=v(div2n) rise=21 td=8n
meas tran div2_high max v(div2p) from=8n to=28n
meas tran div2_low min v(div2p) from=8n to=28n
meas tran i_div2 avg i(vdiv2) from=8n to=28n
let slip = abs((a2 - a1) * f - 40)
let swing = div2_high - div2_low
let current = -1000 * i_div2
echo "slip_div2 = $&slip"
echo "div2_swing = $&swing"
echo "ma_div2 = $&current"
.endc
