* clock input capacitance of pll_div2, one side, at 5 GHz

* STIMULUS
.param fin=5e9 amp=0.6 vcm={vdd/2} settle=8n cycles=20
.param tstop={settle + cycles / fin}

vbias vbias 0 {vdd}
vdiv2 vdd_div2 0 {vdd}
vload vdd_load 0 {vdd}
vclkp tankp 0 sin({vcm} {amp} {fin}) ac 0.5
vclkn tankn 0 sin({vcm} {-amp} {fin}) ac -0.5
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

* The fundamental of the source current against that of the pin voltage, over whole cycles,
* gives the admittance of one side with the other side in antiphase.
.option method=trap
.tran {0.01 / fin} {tstop}
.meas tran ic integ par('-i(vclkp) * cos(6.283185307 * fin * time)') from={settle} to={tstop}
.meas tran is integ par('-i(vclkp) * sin(6.283185307 * fin * time)') from={settle} to={tstop}
.meas tran vs integ par('(v(clkp) - vcm) * sin(6.283185307 * fin * time)') from={settle} to={tstop}
.meas tran vc integ par('(v(clkp) - vcm) * cos(6.283185307 * fin * time)') from={settle} to={tstop}
.meas tran cin_large_ff param='(ic * vs - is * vc) / (vc * vc + vs * vs) / (6.283185307 * fin) * 1e15'
.meas tran gin_large_us param='(ic * vc + is * vs) / (vc * vc + vs * vs) * 1e6'

.control
ac lin 1 5e9 5e9
let cin_small_ff = imag(-i(vclkp) / v(clkp)) / (2 * 3.14159265 * 5e9) * 1e15
print cin_small_ff
run
.endc
