* pll_toggle on its own at the rates it serves, 312.5 MHz (the pfdcp feedback stage) and 156.25 MHz (logic_clk, cnt_clk)

* STIMULUS
* Each flop is clocked from a kit buffer as in pll_core, whose input comes through a second kit buffer.
.param ffb=312.5e6 fref=156.25e6 edge=30p

vdrive vdrive 0 {vdd}
vfb vdd_fb 0 {vdd}
vref vdd_ref 0 {vdd}
vload vdd_load 0 {vdd}
vfast fb_src 0 pulse(0 {vdd} 1n {edge} {edge} {0.5 / ffb - edge} {1 / ffb})
vslow ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {0.5 / fref - edge} {1 / fref})
xd1 fb_in fb_src vdrive 0 sg13g2_buf_2
xd2 fb_clk fb_in vdrive 0 sg13g2_buf_1
xd3 ref_in ref_src vdrive 0 sg13g2_buf_2
xd4 ref_clk ref_in vdrive 0 sg13g2_buf_1

* DEVICES UNDER TEST
* Each output drives a detector buffer, a tap buffer and a wire, the heaviest load that either one sees.
xfbdiv vdd_fb 0 fb_clk fb pll_toggle
xlogic vdd_ref 0 ref_clk logic_clk pll_toggle
xl1 fb_det fb vdd_load 0 sg13g2_buf_2
xl2 fb_tap fb vdd_load 0 sg13g2_buf_1
cl1 fb 0 5f
xl3 logic_det logic_clk vdd_load 0 sg13g2_buf_2
xl4 logic_tap logic_clk vdd_load 0 sg13g2_buf_1
cl2 logic_clk 0 5f

* The operating point starts the flops in whichever state it finds, as in pll_core.
.option method=trap rshunt=1e12

.control
let settle = 2e-9
let stop = settle + 6 / 156.25e6
tran 2p $&stop
let half = v(vdd_fb)[0] / 2

* DIVISION
meas tran a1 when v(fb)=$&half rise=1 td=2n
meas tran a2 when v(fb)=$&half rise=5 td=2n
let ratio = (a2 - a1) / 4 * 312.5e6
echo "ratio_312 = $&ratio"
meas tran b1 when v(logic_clk)=$&half rise=1 td=2n
meas tran b2 when v(logic_clk)=$&half rise=3 td=2n
let ratio = (b2 - b1) / 2 * 156.25e6
echo "ratio_156 = $&ratio"

* LATENCY, clock to output at half the supply
meas tran c1 when v(fb_clk)=$&half rise=3 td=2n
meas tran c2 when v(fb)=$&half cross=1 td=$&c1
let delay = 1e12 * (c2 - c1)
echo "delay_ps = $&delay"

* SWING AND SUPPLY (uA)
meas tran fb_high max v(fb) from=$&settle to=$&stop
meas tran fb_low min v(fb) from=$&settle to=$&stop
meas tran i_fb avg i(vfb) from=$&settle to=$&stop
meas tran i_ref avg i(vref) from=$&settle to=$&stop
let current = -1e6 * i_fb
echo "ua_toggle_312 = $&current"
let current = -1e6 * i_ref
echo "ua_toggle_156 = $&current"

* THIN-OXIDE STRESS
* benches/crossings.py writes oxide.inc beside the deck. It appends the largest voltage after settle across
* each node pair of every sg13_lv device of pll_toggle to oxide.txt.
.include oxide.inc
.endc
