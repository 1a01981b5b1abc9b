* pll_cp DC currents against the output voltage
.param code_bit0=0 code_bit1=0 code_bit2=0 code_bit3=0 code_bit4=0
.param up_level=0 dn_level=0 en_level=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vpdi pdi 0 {vdd}
xipd pd pdi vdd vss sg13g2_inv_1
xbias vdd vss pd ib_cp ib_vf ib_div ib_osc pll_bias
vib ib_cp ib 0
* The other outputs of the bias block feed stand-in diodes.
xvf ib_vf ib_vf vss vss sg13_lv_nmos w=2u l=2u ng=2 m=1
xdiv ib_div ib_div vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xosc ib_osc ib_osc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 m=1

* DIGITAL INPUTS THROUGH KIT INVERTERS
vupi upi 0 {vdd*(1-up_level)}
vupbi upbi 0 {vdd*up_level}
vdni dni 0 {vdd*(1-dn_level)}
vdnbi dnbi 0 {vdd*dn_level}
veni eni 0 {vdd*(1-en_level)}
xiup up upi vdd vss sg13g2_inv_2
xiupb upb upbi vdd vss sg13g2_inv_2
xidn dn dni vdd vss sg13g2_inv_2
xidnb dnb dnbi vdd vss sg13g2_inv_2
xien cp_en eni vdd vss sg13g2_inv_1
vicp4 icp4 0 {vdd*code_bit4}
vicp3 icp3 0 {vdd*code_bit3}
vicp2 icp2 0 {vdd*code_bit2}
vicp1 icp1 0 {vdd*code_bit1}
vicp0 icp0 0 {vdd*code_bit0}

* PUMP WITH OUT HELD BY THE MEASUREMENT
vsupply vdd vdd_cp 0
xcp vdd_cp vss ib cp_en up upb dn dnb icp4 icp3 icp2 icp1 icp0 out pll_cp
vout out 0 {vdd/2}

.control
op
let ib_ua = i(vib) * 1e6
print ib_ua
destroy all
let supply = @vdd[dc]
let mid = supply/2
let low = 0.35
let high = supply - 0.35
let window_low = mid - 0.15
let window_high = mid + 0.15

* The sweep's points at the ends of each range fall a rounding error inside or outside them, so each range is
* widened by 1 mV, a fifth of a step, to hold both end points.
let low_edge = low - 0.001
let high_edge = high + 0.001
let window_low_edge = window_low - 0.001
let window_high_edge = window_high + 0.001
let codes = vector(3)
let codes[0] = 0
let codes[1] = 9
let codes[2] = 31
let index = 0
repeat 3
  let code = codes[index]
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  alterparam code_bit0 = $&bit0
  alterparam code_bit1 = $&bit1
  alterparam code_bit2 = $&bit2
  alterparam code_bit3 = $&bit3
  alterparam code_bit4 = $&bit4

  * UP alone
  alterparam up_level = 1
  alterparam dn_level = 0
  reset
  dc vout 0.2 $&supply 0.005
  let up_current = i(vout)
  meas dc up_mid find up_current at=$&mid
  let up_error = abs(up_current / up_mid - 1)
  meas dc up_compliance max up_error from=$&low_edge to=$&high_edge
  set up_plot = $curplot
  set up_mid_value = $&up_mid
  set up_compliance_value = $&up_compliance

  * DN alone
  alterparam up_level = 0
  alterparam dn_level = 1
  reset
  dc vout 0.2 $&supply 0.005
  let dn_current = -i(vout)
  meas dc dn_mid find dn_current at=$&mid
  let dn_error = abs(dn_current / dn_mid - 1)
  meas dc dn_compliance max dn_error from=$&low_edge to=$&high_edge
  let up_again = {$up_plot}.i(vout)
  let smaller = (up_again lt dn_current) * up_again + (up_again ge dn_current) * dn_current
  let mismatch = abs(up_again - dn_current) / smaller
  meas dc mismatch_max max mismatch from=$&window_low_edge to=$&window_high_edge
  set dn_mid_value = $&dn_mid
  set dn_compliance_value = $&dn_compliance
  set mismatch_value = $&mismatch_max

  * BOTH ON, THE OVERLAP STATE
  alterparam up_level = 1
  alterparam dn_level = 1
  reset
  dc vout 0.2 $&supply 0.005
  let net_current = i(vout)
  meas dc net_mid find net_current at=$&mid
  set net_mid_value = $&net_mid
  destroy all

  * SUPPLY CURRENT BETWEEN PULSES AT MID-RAIL
  alterparam up_level = 0
  alterparam dn_level = 0
  reset
  op
  set supply_value = $&i(vsupply)

  let code_{$&code}_up_ua = $up_mid_value * 1e6
  let code_{$&code}_dn_ua = $dn_mid_value * 1e6
  let code_{$&code}_net_ua = $net_mid_value * 1e6
  let code_{$&code}_supply_ua = $supply_value * 1e6
  let code_{$&code}_up_compliance_pct = $up_compliance_value * 100
  let code_{$&code}_dn_compliance_pct = $dn_compliance_value * 100
  let code_{$&code}_mismatch_pct = $mismatch_value * 100
  print code_{$&code}_up_ua code_{$&code}_dn_ua code_{$&code}_net_ua code_{$&code}_supply_ua
  print code_{$&code}_up_compliance_pct code_{$&code}_dn_compliance_pct code_{$&code}_mismatch_pct
  destroy all
  let index = index + 1
end
.endc
