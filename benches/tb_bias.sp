* pll_bias start-up on a slow supply ramp, power-down and restart, loaded by the input diodes of its blocks
* Gear with a tight reltol, because trap at the default reltol lets the core current drift by up
* to 4% at ss and -40 C over tens of microseconds, which hides the 1% start-up criterion.
.option method=gear reltol=1e-4

* INVERTER OF KIT DEVICES, sg13g2_inv_1 sizes
.subckt bench_inv y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

* SUPPLY
* The supply rises over 50 us from 1 us, with pd low, so the core must start on the ramp.
vdd vdd 0 pwl(0 0 1u 0 51u {vdd})
vbias vdd vddb 0
vss vss 0 0

* POWER-DOWN THROUGH TWO INVERTERS
* pd is high from 80 us to 100 us, then falls for the restart.
vpdin pdin 0 pwl(0 0 80u 0 80.03u {vdd} 100u {vdd} 100.03u 0)
xpd1 pdn pdin vdd vss bench_inv
xpd2 pd pdn vdd vss bench_inv

* BIAS
xbias vddb vss pd ib_cp ib_vf ib_div ib_osc pll_bias

* LOADS
* Each output feeds, through an ammeter, a diode sized as the input device of its block
* (pll_cp, pll_vforce, pll_div2, pll_vco), so the bench does not follow edits elsewhere in those cells.
vmcp ib_cp cp_ib 0
xcp cp_ib cp_ib vss vss sg13_lv_nmos w=2u l=2u ng=2 m=1
vmvf ib_vf vf_ib 0
xvf vdd vss vf_ib vss vss vss vctrl pll_vforce
vctrl vctrl 0 {vdd/2}
vmdiv ib_div div_ib 0
xdiv div_ib div_ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
vmosc osc_ib ib_osc 0
xosc osc_ib osc_ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 m=1

.control
tran 5n 130u 0 20n

* RUNNING AFTER THE RAMP
meas tran icp_ua find i(vmcp) at=75u
meas tran ivf_ua find i(vmvf) at=75u
meas tran idiv_ua find i(vmdiv) at=75u
meas tran iosc_ua find i(vmosc) at=75u
meas tran ibias_ua find i(vbias) at=75u
meas tran osc_node find v(osc_ib) at=75u
let ramp_error = abs(i(vmcp) / icp_ua - 1)
meas tran t_ramp_cp when ramp_error=0.01 cross=last from=1u to=79u
meas tran vdd_ramp_cp find v(vdd) when ramp_error=0.01 cross=last from=1u to=79u
let vdd_top = vdd[length(vdd) - 1]
let half = vdd_top / 2

* POWERED DOWN
let cp_abs = abs(i(vmcp))
let div_abs = abs(i(vmdiv))
let osc_abs = abs(i(vmosc))
meas tran icp_off max cp_abs from=90u to=100u
meas tran idiv_off max div_abs from=90u to=100u
meas tran iosc_off max osc_abs from=90u to=100u
meas tran ibias_off find i(vbias) at=99u

* RESTART
meas tran icp_end avg i(vmcp) from=125u to=129u
meas tran iosc_end avg i(vmosc) from=125u to=129u
meas tran t_pd when v(pd)=$&half fall=1 from=99u
let cp_error = abs(i(vmcp) / icp_end - 1)
let osc_error = abs(i(vmosc) / iosc_end - 1)
meas tran t_cp when cp_error=0.01 cross=last from=100u to=129u
meas tran t_osc when osc_error=0.01 cross=last from=100u to=129u
meas tran icp_peak max i(vmcp) from=100u to=129u

let icp_ua = icp_ua * 1e6
let ivf_ua = ivf_ua * 1e6
let idiv_ua = idiv_ua * 1e6
let iosc_ua = iosc_ua * 1e6
let ibias_ua = ibias_ua * 1e6
let ibias_off_na = ibias_off * 1e9
let icp_off_na = icp_off * 1e9
let idiv_off_na = idiv_off * 1e9
let iosc_off_na = iosc_off * 1e9
let startup_cp_ns = (t_cp - t_pd) * 1e9
let startup_osc_ns = (t_osc - t_pd) * 1e9
let overshoot_pct = (icp_peak / icp_end - 1) * 100
let ramp_start_us = t_ramp_cp * 1e6
let power_uw = ibias_ua * vdd_top
echo "bias_icp_ua = $&icp_ua"
echo "bias_ivf_ua = $&ivf_ua"
echo "bias_idiv_ua = $&idiv_ua"
echo "bias_iosc_ua = $&iosc_ua"
echo "bias_supply_ua = $&ibias_ua"
echo "bias_power_uw = $&power_uw"
echo "off_supply_na = $&ibias_off_na"
echo "off_icp_na = $&icp_off_na"
echo "off_idiv_na = $&idiv_off_na"
echo "off_iosc_na = $&iosc_off_na"
echo "ramp_icp_at_us = $&ramp_start_us"
echo "ramp_icp_at_vdd = $&vdd_ramp_cp"
echo "startup_cp_ns = $&startup_cp_ns"
echo "startup_osc_ns = $&startup_osc_ns"
echo "restart_overshoot_pct = $&overshoot_pct"

* SUPPLY SENSITIVITY, 60 MV BELOW THE CORNER'S SUPPLY
let bottom = vdd_top - 0.06
let sweep_start = bottom - 0.01
let sweep_stop = vdd_top + 0.01
set top_value = "$&vdd_top"
set bottom_value = "$&bottom"
set start_value = "$&sweep_start"
set stop_value = "$&sweep_stop"
dc vdd $start_value $stop_value 0.005
meas dc icp_top find i(vmcp) at=$top_value
meas dc icp_bottom find i(vmcp) at=$bottom_value
let supply_pct_per_v = (icp_top / icp_bottom - 1) / 0.06 * 100
echo "supply_pct_per_v = $&supply_pct_per_v"
.endc
