* pll_vforce settling of the loop filter after each change of frc_mid, frc_lo and frc_hi
.option method=trap

* INVERTER OF KIT DEVICES, sg13g2_inv_1 sizes
.subckt bench_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROLS THROUGH TWO INVERTERS, 30 PS EDGES
* pd falls at 0.2 us with frc_mid rising, as in the power-up step. Then lo, hi and mid again, 4 us each.
vpdin pdin 0 pwl(0 {vdd} 0.2u {vdd} 0.20003u 0)
vmidin midin 0 pwl(0 0 0.2u 0 0.20003u {vdd} 4.2u {vdd} 4.20003u 0 12.2u 0 12.20003u {vdd} 16.2u {vdd} 16.20003u 0)
vloin loin 0 pwl(0 0 4.2u 0 4.20003u {vdd} 8.2u {vdd} 8.20003u 0)
vhiin hiin 0 pwl(0 0 8.2u 0 8.20003u {vdd} 12.2u {vdd} 12.20003u 0)
xpd1 pdn pdin vdd vss bench_inv
xpd2 pd pdn vdd vss bench_inv
xmid1 midn midin vdd vss bench_inv
xmid2 frc_mid midn vdd vss bench_inv
xlo1 lon loin vdd vss bench_inv
xlo2 frc_lo lon vdd vss bench_inv
xhi1 hin hiin vdd vss bench_inv
xhi2 frc_hi hin vdd vss bench_inv

* BIAS AND ITS OTHER LOADS
* Diodes sized as the input devices of pll_cp, pll_div2 and pll_vco.
xbias vdd vss pd ib_cp ib_vf ib_div ib_osc pll_bias
xlcp ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=2u ng=2 m=1
xldiv ib_div ib_div vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xlosc ib_osc ib_osc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 m=1

* FORCING BLOCK AND LOOP FILTER, DISCHARGED AT THE START
xvf vdd vss ib_vf frc_mid frc_lo frc_hi vctrl pll_vforce
* R1 21.8 kohm, C1 13.2 pF, C2 1.10 pF at typical
xr1 vctrl c1 vss rppd w=1e-6 l=84.1e-6 m=1 b=0
xc1 c1 vss cap_cmim w=93.8e-6 l=93.8e-6 m=1
xc2 vctrl vss cap_cmim w=27.1e-6 l=27.1e-6 m=1
.ic v(c1)=0 v(vctrl)=0

.control
tran 2n 17u 0 10n uic
let supply = @vdd[dc]
let half = supply / 2

* EDGES
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_lo when v(frc_lo)=$&half rise=1
meas tran t_hi when v(frc_hi)=$&half rise=1
meas tran t_mid when v(frc_mid)=$&half rise=2

* SETTLED VALUES AT THE END OF EACH STEP
meas tran c1_mid_start find v(c1) at=4.18u
meas tran c1_lo find v(c1) at=8.18u
meas tran c1_hi find v(c1) at=12.18u
meas tran c1_mid find v(c1) at=16.18u
meas tran vctrl_mid_start find v(vctrl) at=4.18u
meas tran vctrl_lo find v(vctrl) at=8.18u
meas tran vctrl_hi find v(vctrl) at=12.18u

* LAST EXIT FROM +-5 MV
let err_start = abs(v(c1) - c1_mid_start)
let err_lo = abs(v(c1) - c1_lo)
let err_hi = abs(v(c1) - c1_hi)
let err_mid = abs(v(c1) - c1_mid)
let errv_start = abs(v(vctrl) - vctrl_mid_start)
let errv_lo = abs(v(vctrl) - vctrl_lo)
let errv_hi = abs(v(vctrl) - vctrl_hi)
meas tran s_start when err_start=5m cross=last from=0.2u to=4.18u
meas tran s_lo when err_lo=5m cross=last from=4.2u to=8.18u
meas tran s_hi when err_hi=5m cross=last from=8.2u to=12.18u
meas tran s_mid when err_mid=5m cross=last from=12.2u to=16.18u
meas tran sv_start when errv_start=5m cross=last from=0.2u to=4.18u
meas tran sv_lo when errv_lo=5m cross=last from=4.2u to=8.18u
meas tran sv_hi when errv_hi=5m cross=last from=8.2u to=12.18u

let settle_powerup_ns = (s_start - t_pd) * 1e9
let settle_mid_to_lo_ns = (s_lo - t_lo) * 1e9
let settle_lo_to_hi_ns = (s_hi - t_hi) * 1e9
let settle_hi_to_mid_ns = (s_mid - t_mid) * 1e9
let vctrl_powerup_ns = (sv_start - t_pd) * 1e9
let vctrl_mid_to_lo_ns = (sv_lo - t_lo) * 1e9
let vctrl_lo_to_hi_ns = (sv_hi - t_hi) * 1e9
echo "c1_settle_powerup_ns = $&settle_powerup_ns"
echo "c1_settle_mid_to_lo_ns = $&settle_mid_to_lo_ns"
echo "c1_settle_lo_to_hi_ns = $&settle_lo_to_hi_ns"
echo "c1_settle_hi_to_mid_ns = $&settle_hi_to_mid_ns"
echo "vctrl_settle_powerup_ns = $&vctrl_powerup_ns"
echo "vctrl_settle_mid_to_lo_ns = $&vctrl_mid_to_lo_ns"
echo "vctrl_settle_lo_to_hi_ns = $&vctrl_lo_to_hi_ns"
.endc
