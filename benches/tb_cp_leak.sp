* pll_cp output leakage, disabled and idle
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
xcp vdd vss ib cp_en up upb dn dnb icp4 icp3 icp2 icp1 icp0 out pll_cp
vout out 0 {vdd/2}

.control
let supply = @vdd[dc]
let mid = supply/2
let low = 0.35
let high = supply - 0.35
let window_low = mid - 0.15
let window_high = mid + 0.15
let period = 6.4e-9
op
let ib_ua = i(vib) * 1e6
print ib_ua
destroy all

* DISABLED, INPUTS LOW AND HIGH
alterparam en_level = 0
alterparam code_bit0 = 1
alterparam code_bit1 = 1
alterparam code_bit2 = 1
alterparam code_bit3 = 1
alterparam code_bit4 = 1
reset
dc vout $&low $&high 0.01
let leak = abs(i(vout))
meas dc leak_off_low max leak
set off_low_value = $&leak_off_low
destroy all
alterparam up_level = 1
alterparam dn_level = 1
reset
dc vout $&low $&high 0.01
let leak = abs(i(vout))
meas dc leak_off_high max leak
let disabled = leak_off_high
if $off_low_value gt disabled
  let disabled = $off_low_value
end
let disabled_leak_na = disabled * 1e9
print disabled_leak_na
destroy all

* ENABLED AND IDLE BETWEEN PULSES, AS IN LOCK
alterparam en_level = 1
alterparam up_level = 0
alterparam dn_level = 0
let codes = vector(2)
let codes[0] = 0
let codes[1] = 31
let index = 0
repeat 2
  let code = codes[index]
  let bit = code / 31
  alterparam code_bit0 = $&bit
  alterparam code_bit1 = $&bit
  alterparam code_bit2 = $&bit
  alterparam code_bit3 = $&bit
  alterparam code_bit4 = $&bit
  alterparam up_level = 1
  reset
  op
  set up_value = $&i(vout)
  destroy all
  alterparam up_level = 0
  reset
  dc vout $&window_low $&window_high 0.01
  let leak = abs(i(vout))
  meas dc leak_idle max leak
  let code_{$&code}_idle_leak_na = leak_idle * 1e9
  let code_{$&code}_leak_spe_ps = leak_idle * period / $up_value * 1e12
  print code_{$&code}_idle_leak_na code_{$&code}_leak_spe_ps
  destroy all
  let index = index + 1
end
.endc
