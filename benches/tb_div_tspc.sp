* pll_tspc_div2 on its own at 3 GHz and at the 156.25 MHz reference

* STIMULUS
.param fclk=3e9 fref=156.25e6 edge=25p
.param tstop={10 / fref}

vdrive vdrive 0 {vdd}
vdut vdut 0 {vdd}
vref vdd_ref 0 {vdd}
vfast fast_src 0 pulse(0 {vdd} 0 {edge} {edge} {0.5 / fclk - edge} {1 / fclk})
vslow slow_src 0 pulse(0 {vdd} 0 {edge} {edge} {0.5 / fref - edge} {1 / fref})
xd1 fast_a fast_src vdrive 0 sg13g2_inv_2
xd2 fast_clk fast_a vdrive 0 sg13g2_inv_2
xd3 slow_a slow_src vdrive 0 sg13g2_inv_2
xd4 slow_clk slow_a vdrive 0 sg13g2_inv_2

* DEVICES UNDER TEST, each loaded by the next stage
x1 vdut 0 fast_clk half pll_tspc_div2
x2 vdut 0 half quarter pll_tspc_div2
x3 vdd_ref 0 slow_clk logic_clk pll_tspc_div2
clogic logic_clk 0 10f

.option method=trap
.tran {0.02 / fclk} {tstop}

.meas tran a1 when v(half)={vdd/2} rise=10
.meas tran a2 when v(half)={vdd/2} rise=80
.meas tran ratio_3ghz param='(a2 - a1) / 70 * fclk'
.meas tran half_high max v(half) from={20 / fclk} to={tstop}
.meas tran half_low min v(half) from={20 / fclk} to={tstop}
.meas tran b1 when v(logic_clk)={vdd/2} rise=2
.meas tran b2 when v(logic_clk)={vdd/2} rise=5
.meas tran ratio_ref param='(b2 - b1) / 3 * fref'
.meas tran logic_high max v(logic_clk) from={2 / fref} to={tstop}
.meas tran logic_low min v(logic_clk) from={2 / fref} to={tstop}
.meas tran i_dut avg i(vdut) from={2 / fref} to={tstop}
.meas tran ua_tspc_3ghz_pair param='-1e6 * i_dut'
