* pll_vforce DC levels, output resistance, off-state leakage and supply current
.param mid_on=0 lo_on=0 hi_on=0 test_current=0 link=1e15

* INVERTER OF KIT DEVICES, sg13g2_inv_1 sizes
.subckt bench_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

* SUPPLY
vdd vdd 0 {vdd}
vbias vdd vddb 0
vforce vdd vddf 0
vss vss 0 0

* CONTROLS THROUGH INVERTERS
vpdin pdin 0 {vdd}
xpd pd pdin vdd vss bench_inv
vmidin midin 0 {vdd*(1-mid_on)}
vloin loin 0 {vdd*(1-lo_on)}
vhiin hiin 0 {vdd*(1-hi_on)}
xmid frc_mid midin vdd vss bench_inv
xlo frc_lo loin vdd vss bench_inv
xhi frc_hi hiin vdd vss bench_inv

* BIAS AND ITS OTHER LOADS
* Diodes sized as the input devices of pll_cp, pll_div2 and pll_vco.
xbias vddb vss pd ib_cp ib_vf ib_div ib_osc pll_bias
xlcp ib_cp ib_cp vss vss sg13_lv_nmos w=2u l=2u ng=2 m=1
xldiv ib_div ib_div vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xlosc ib_osc ib_osc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 m=1

* FORCING BLOCK AND LOOP FILTER
xvf vddf vss ib_vf frc_mid frc_lo frc_hi vctrl pll_vforce
* R1 21.8 kohm, C1 13.2 pF, C2 1.10 pF at typical
xr1 vctrl c1 vss rppd w=1e-6 l=84.1e-6 m=1 b=0
xc1 c1 vss cap_cmim w=93.8e-6 l=93.8e-6 m=1
xc2 vctrl vss cap_cmim w=27.1e-6 l=27.1e-6 m=1

* TEST SOURCES ON VCTRL
* test_current is pushed into vctrl. vhold reaches vctrl through link, which stays open except in the leakage sweep.
itest vss vctrl {test_current}
vhold hold 0 {vdd/2}
rlink hold vctrl {link}

.control
let supply = @vdd[dc]

* LEVELS AND SUPPLY, ALL GATES OFF
op
let vlo = v(xvf.vlo)
let vmid = v(xvf.vmid)
let vhi = v(xvf.vhi)
let span = vhi - vlo
let mid_error_mv = (vmid - supply / 2) * 1000
let ibias = i(vbias) * 1e6
let iforce = i(vforce) * 1e6
let power = (ibias + iforce) * supply
echo "v_lo = $&vlo"
echo "v_mid = $&vmid"
echo "v_hi = $&vhi"
echo "v_span = $&span"
echo "mid_error_mv = $&mid_error_mv"
echo "bias_supply_ua = $&ibias"
echo "force_supply_ua = $&iforce"
echo "bias_force_power_uw = $&power"

* OUTPUT RESISTANCE, +-20 uA INTO VCTRL
foreach level mid lo hi
  alterparam mid_on = 0
  alterparam lo_on = 0
  alterparam hi_on = 0
  alterparam {$level}_on = 1
  alterparam test_current = -20e-6
  reset
  op
  set low_value = "$&v(vctrl)"
  alterparam test_current = 20e-6
  reset
  op
  set high_value = "$&v(vctrl)"
  alterparam test_current = 0
  reset
  op
  let forced = v(vctrl)
  let resistance = ($high_value - $low_value) / 40e-6
  echo "r_out_$level = $&resistance"
  echo "v_forced_$level = $&forced"
end

* LEAKAGE, ALL GATES OFF, OVER THE PUMP COMPLIANCE RANGE
alterparam mid_on = 0
alterparam lo_on = 0
alterparam hi_on = 0
alterparam link = 1
reset
let low = 0.35
let high = supply - 0.35
dc vhold $&low $&high 0.005
let leak = abs(i(vhold)) * 1e12
meas dc leak_max_pa max leak
let window_low = supply / 2 - 0.15
let window_high = supply / 2 + 0.15
meas dc leak_window_pa max leak from=$&window_low to=$&window_high
.endc
