* divider chain at the oscillator's least and largest swing over the bands that the search can visit

* STIMULUS
* The tank is modelled by a sine through 50 ohm. swing_min is below the oscillator's least swing (band 31 at
* slow, about 0.33 V a side once the coil's R_s follows temperature). swing_max is the oscillator's largest,
* 0.537 V a side on band 0 at V_mid + 0.15 V at fast, and drives a second chain for the oxide stress.
.param fin=6e9
.param swing_min=0.30 swing_max=0.54 vcm={vdd/2}

vbias vbias 0 {vdd}
vdiv2 vdd_div2 0 {vdd}
vout vdd_out 0 {vdd}
vdiv16 vdd_div16 0 {vdd}
vload vdd_load 0 {vdd}

vclkp tankp 0 sin({vcm} {swing_min} {fin})
vclkn tankn 0 sin({vcm} {-swing_min} {fin})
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
* outputs apart. pll_div2 must start so too, or the stages after it see no clock while they settle back to the
* balanced state.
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

* SAME CHAIN AT THE TOP OF THE SWING
vbigp bigp0 0 sin({vcm} {swing_max} {fin})
vbign bign0 0 sin({vcm} {-swing_max} {fin})
rbigp bigp0 bigp 50
rbign bign0 bign 50
xbias2 vbias 0 0 ib_cp2 ib_vf2 ib2 ib_osc2 pll_bias
xcp2 ib_cp2 ib_cp2 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1
xvf2 ib_vf2 ib_vf2 0 0 sg13_lv_nmos w=2u l=2u ng=2 m=1
xosc2 ib_osc2 ib_osc2 vbias vbias sg13_lv_pmos w=20u l=0.5u ng=5 m=1
.ic v(big2p)={vdd - 0.1} v(big2n)={vdd - 0.5}
.ic v(xbig16.div2p)={vdd} v(xbig16.div2n)={vdd - 0.4} v(xbig16.div4p)={vdd} v(xbig16.div4n)={vdd - 0.4}
.ic v(xbig16.div8p)={vdd} v(xbig16.div8n)={vdd - 0.4} v(xbig16.div16p)={vdd} v(xbig16.div16n)={vdd - 0.4}
xbig vdd_load 0 ib2 bigp bign big2p big2n pll_div2
xbigout vdd_load 0 big2p big2n big_out pll_cml2cmos
cbig big_out 0 100f
xbig16 vdd_load 0 ib2 big2p big2n big16 pll_div16
cbig16 big16 0 5f

* The TSPC flops leave nodes without a DC path, and at -40 C the operating point does not
* converge without a weak path to ground, so every node gets 1 Tohm.
.option method=trap rshunt=1e12

.control
* Every counting stage is timed over a window of whole output periods after 8 ns. A stage that drops or adds
* an input edge moves its window by at least one input period, so the slip in input periods is the figure.
* clk_out is judged at 5 GHz alone, the only rate at which the fabric takes it.
let settle = 8e-9
let worst = 0
foreach mhz 4300 5000 5500 6000
  alterparam fin = {$mhz}e6
  reset
  let f = $mhz * 1e6
  let stop = settle + 160 / f
  let step = 0.02 / f
  tran $&step $&stop
  let half = v(vbias)[0] / 2

  * COUNTING CHAIN
  meas tran a1_$mhz when v(div2p)=v(div2n) rise=1 td=8n
  meas tran a2_$mhz when v(div2p)=v(div2n) rise=21 td=8n
  meas tran d1_$mhz when v(xdiv16.div2p)=v(xdiv16.div2n) rise=1 td=8n
  meas tran d2_$mhz when v(xdiv16.div2p)=v(xdiv16.div2n) rise=11 td=8n
  meas tran e1_$mhz when v(xdiv16.div4p)=v(xdiv16.div4n) rise=1 td=8n
  meas tran e2_$mhz when v(xdiv16.div4p)=v(xdiv16.div4n) rise=9 td=8n
  meas tran f1_$mhz when v(xdiv16.div8p)=v(xdiv16.div8n) rise=1 td=8n
  meas tran f2_$mhz when v(xdiv16.div8p)=v(xdiv16.div8n) rise=5 td=8n
  meas tran g1_$mhz when v(fb)=$&half rise=1 td=8n
  meas tran g2_$mhz when v(fb)=$&half rise=4 td=8n
  meas tran h1_$mhz when v(cnt_clk)=$&half rise=1 td=8n
  meas tran h2_$mhz when v(cnt_clk)=$&half rise=2 td=8n
  meas tran k1_$mhz when v(big2p)=v(big2n) rise=1 td=8n
  meas tran k2_$mhz when v(big2p)=v(big2n) rise=21 td=8n
  meas tran n1_$mhz when v(big16)=$&half rise=1 td=8n
  meas tran n2_$mhz when v(big16)=$&half rise=4 td=8n
  let slip = abs((a2_$mhz - a1_$mhz) * f - 40)
  let slip = max(slip, abs((d2_$mhz - d1_$mhz) * f - 40))
  let slip = max(slip, abs((e2_$mhz - e1_$mhz) * f - 64))
  let slip = max(slip, abs((f2_$mhz - f1_$mhz) * f - 64))
  let slip = max(slip, abs((g2_$mhz - g1_$mhz) * f - 96))
  let slip = max(slip, abs((h2_$mhz - h1_$mhz) * f - 64))
  let slip = max(slip, abs((k2_$mhz - k1_$mhz) * f - 40))
  let slip = max(slip, abs((n2_$mhz - n1_$mhz) * f - 96))
  let worst = max(worst, slip)
  let ratio = (g2_$mhz - g1_$mhz) * f / 3
  echo "slip_$mhz = $&slip"
  echo "ratio_div32_$mhz = $&ratio"

  * CLK_OUT AT THE LOCK RATE
  if $mhz = 5000
    meas tran b1 when v(clk_out)=$&half rise=1 td=8n
    meas tran b2 when v(clk_out)=$&half rise=21 td=8n
    meas tran b3 when v(clk_out)=$&half fall=1 td=8n
    meas tran m1 when v(big_out)=$&half rise=1 td=8n
    meas tran m2 when v(big_out)=$&half rise=21 td=8n
    meas tran clk_out_high max v(clk_out) from=$&settle to=$&stop
    meas tran clk_out_low min v(clk_out) from=$&settle to=$&stop
    let clk_slip = max(abs((b2 - b1) * f - 40), abs((m2 - m1) * f - 40))
    let duty = (b3 - b1) * f / 2
    let duty = 100 * (duty - floor(duty))
    echo "clk_out_slip = $&clk_slip"
    echo "duty_clk_out = $&duty"
  end

  * SWINGS
  meas tran div2_high_$mhz max v(div2p) from=$&settle to=$&stop
  meas tran div2_low_$mhz min v(div2p) from=$&settle to=$&stop
  meas tran fb_high_$mhz max v(fb) from=$&settle to=$&stop
  meas tran fb_low_$mhz min v(fb) from=$&settle to=$&stop
  meas tran div16_high_$mhz max v(xdiv16.div16p) from=$&settle to=$&stop
  meas tran div16_low_$mhz min v(xdiv16.div16p) from=$&settle to=$&stop
  let swing = div2_high_$mhz - div2_low_$mhz
  echo "div2_swing_$mhz = $&swing"
  let swing = div16_high_$mhz - div16_low_$mhz
  echo "div16_swing_$mhz = $&swing"

  * SUPPLY CURRENTS (mA)
  meas tran i_div2_$mhz avg i(vdiv2) from=$&settle to=$&stop
  meas tran i_out_$mhz avg i(vout) from=$&settle to=$&stop
  meas tran i_div16_$mhz avg i(vdiv16) from=$&settle to=$&stop
  meas tran i_ib_$mhz avg i(vmib) from=$&settle to=$&stop
  let current = -1000 * i_div2_$mhz
  echo "ma_div2_$mhz = $&current"
  let current = -1000 * i_out_$mhz
  echo "ma_cml2cmos_out_$mhz = $&current"
  let current = -1000 * i_div16_$mhz
  echo "ma_div16_$mhz = $&current"
  let current = 1e6 * i_ib_$mhz
  echo "ua_ib_div_$mhz = $&current"

  * THIN-OXIDE STRESS
  * benches/crossings.py writes oxide.inc beside the deck. It appends the largest voltage after settle across
  * each node pair of every sg13_lv device of the divider to oxide.txt.
  .include oxide.inc
end
echo "max_slip_cycles = $&worst"
.endc
