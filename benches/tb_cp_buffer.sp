* pll_cp dump buffer offset against the output voltage
.param code_bit0=0 code_bit1=0 code_bit2=0 code_bit3=0 code_bit4=0
.param up_level=0 dn_level=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vpdi pdi 0 {vdd}
xipd pd pdi vdd vss sg13g2_inv_1
xbias vdd vss pd ib_cp ib_vf ib_div ib_osc pll_bias
xvf ib_vf ib_vf vss vss sg13_lv_nmos w=2u l=2u ng=2 m=1
xdiv ib_div ib_div vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
xosc ib_osc ib_osc vdd vdd sg13_lv_pmos w=20u l=0.5u ng=5 m=1

* DIGITAL INPUTS THROUGH KIT INVERTERS
vupi upi 0 {vdd*(1-up_level)}
vupbi upbi 0 {vdd*up_level}
vdni dni 0 {vdd*(1-dn_level)}
vdnbi dnbi 0 {vdd*dn_level}
veni eni 0 0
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

* PUMP WITH OUT HELD
xcp vdd vss ib_cp cp_en up upb dn dnb icp4 icp3 icp2 icp1 icp0 out pll_cp
vout out 0 {vdd/2}

.control
let supply = @vdd[dc]
let low = 0.35
let high = supply - 0.35
let mid = supply / 2

* The sweep's end points fall a rounding error either side of the range, so it is widened by 1 mV.
let low_edge = low - 0.001
let high_edge = high + 0.001
let window_low = mid - 0.15
let window_high = mid + 0.15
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

  * BETWEEN PULSES, BOTH CURRENTS IN DUMP
  alterparam up_level = 0
  alterparam dn_level = 0
  reset
  dc vout 0.3 $&supply 0.005
  let idle = v(xcp.dump) - v(out)
  let idle_abs = abs(idle)
  meas dc idle_low find idle at=$&window_low
  meas dc idle_mid find idle at=$&mid
  meas dc idle_high find idle at=$&window_high
  meas dc idle_max max idle_abs from=$&low_edge to=$&high_edge
  set idle_low_value = $&idle_low
  set idle_mid_value = $&idle_mid
  set idle_high_value = $&idle_high
  set idle_max_value = $&idle_max
  destroy all

  * OVERLAP, BOTH CURRENTS IN OUT
  alterparam up_level = 1
  alterparam dn_level = 1
  reset
  dc vout 0.3 $&supply 0.005
  let both = v(xcp.dump) - v(out)
  let both_abs = abs(both)
  meas dc both_max max both_abs from=$&low_edge to=$&high_edge
  set both_max_value = $&both_max
  destroy all

  let code_{$&code}_offset_low_mv = $idle_low_value * 1e3
  let code_{$&code}_offset_mid_mv = $idle_mid_value * 1e3
  let code_{$&code}_offset_high_mv = $idle_high_value * 1e3
  let code_{$&code}_offset_max_mv = $idle_max_value * 1e3
  let code_{$&code}_offset_overlap_max_mv = $both_max_value * 1e3
  print code_{$&code}_offset_low_mv code_{$&code}_offset_mid_mv code_{$&code}_offset_high_mv
  print code_{$&code}_offset_max_mv code_{$&code}_offset_overlap_max_mv
  destroy all
  let index = index + 1
end
.endc
