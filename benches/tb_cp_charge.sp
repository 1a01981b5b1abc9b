* pll_cp charge per PFD-like pulse pair into the loop filter
.param code_bit0=0 code_bit1=0 code_bit2=0 code_bit3=0 code_bit4=0
.param vstart={vdd/2} up_extra=0
.param period=6.4n overlap=150p edge=25p start=1n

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
vicp4 icp4 0 {vdd*code_bit4}
vicp3 icp3 0 {vdd*code_bit3}
vicp2 icp2 0 {vdd*code_bit2}
vicp1 icp1 0 {vdd*code_bit1}
vicp0 icp0 0 {vdd*code_bit0}
ven eni 0 0
xien cp_en eni vdd vss sg13g2_inv_1

* PFD-LIKE PULSES, TWO KIT INVERTERS EACH
* The 50 % width at the chain input is pw plus one edge, so pw is the overlap less one edge.
vupa upa 0 pulse(0 {vdd} {start} {edge} {edge} {overlap-edge+up_extra} {period})
vupba upba 0 pulse({vdd} 0 {start} {edge} {edge} {overlap-edge+up_extra} {period})
vdna dna 0 pulse(0 {vdd} {start} {edge} {edge} {overlap-edge} {period})
vdnba dnba 0 pulse({vdd} 0 {start} {edge} {edge} {overlap-edge} {period})
xupa upm upa vdd vss sg13g2_inv_2
xupb up upm vdd vss sg13g2_inv_2
xupba upbm upba vdd vss sg13g2_inv_2
xupbb upb upbm vdd vss sg13g2_inv_2
xdna dnm dna vdd vss sg13g2_inv_2
xdnb dn dnm vdd vss sg13g2_inv_2
xdnba dnbm dnba vdd vss sg13g2_inv_2
xdnbb dnb dnbm vdd vss sg13g2_inv_2

* PUMP AND LOOP FILTER
xcp vdd vss ib cp_en up upb dn dnb icp4 icp3 icp2 icp1 icp0 out pll_cp
vmeas out vctrl 0
xr1 vctrl c1 vss rppd w=0.5e-6 l=41.9e-6 m=1 b=0
xc1 c1 vss cap_cmim w=93.8e-6 l=93.8e-6 m=1
xc2 vctrl vss cap_cmim w=27.1e-6 l=27.1e-6 m=1
.ic v(vctrl)={vstart} v(c1)={vstart}

.control
let supply = @vdd[dc]
let mid = supply/2
let period = 6.4e-9
let first = 1e-9 + 5.5 * period
let last = first + period
let offsets = vector(3)
let offsets[0] = 0
let offsets[1] = -0.15
let offsets[2] = 0.15
let codes = vector(2)
let codes[0] = 0
let codes[1] = 31
let code_index = 0
repeat 2
  let code = codes[code_index]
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

  * UP CURRENT FROM HALF A NANOSECOND OF PHASE ERROR
  * Only the first pulse pair counts, because later ones start from a control voltage already pumped away from the middle.
  alterparam vstart = $&mid
  alterparam up_extra = 0.5n
  reset
  tran 1p 5n 0 5p
  meas tran charge_long integ i(vmeas) from=0 to=$&period
  set charge_long_value = $&charge_long
  destroy all
  alterparam up_extra = 0

  * NET CHARGE IN LOCK AT THE MIDDLE AND THE ENDS OF THE WINDOW
  set worst_value = 0
  let offset_index = 0
  repeat 3
    let offset = offsets[offset_index]
    let vstart = mid + offset
    alterparam vstart = $&vstart
    reset
    tran 1p 45n 0 5p
    meas tran charge_net integ i(vmeas) from=$&first to=$&last
    meas tran charge_first integ i(vmeas) from=0 to=$&period
    meas tran vctrl_at find v(vctrl) at=$&first
    if offset_index eq 0
      let current = ($charge_long_value - charge_first) / 0.5e-9
      set current_value = $&current
      let code_{$&code}_current_ua = current * 1e6
      print code_{$&code}_current_ua
    end
    let current = $current_value
    let tag = offset_index
    let code_{$&code}_vctrl_{$&tag} = vctrl_at
    let code_{$&code}_net_fc_{$&tag} = charge_net * 1e15
    let code_{$&code}_spe_ps_{$&tag} = charge_net / current * 1e12
    print code_{$&code}_vctrl_{$&tag} code_{$&code}_net_fc_{$&tag} code_{$&code}_spe_ps_{$&tag}
    let spe = abs(charge_net / current)
    if spe gt $worst_value
      set worst_value = $&spe
    end

    * RIPPLE AND THE SPUR IT GIVES WITH THE LARGEST OSCILLATOR GAIN BUDGETED, 400 MHz/V
    if offset_index eq 0
      linearize v(vctrl)
      let inside = (time ge first) * (time lt last)
      let phase = 2 * pi * time / period
      let cosine = 2 * mean(v(vctrl) * cos(phase) * inside) / mean(inside)
      let sine = 2 * mean(v(vctrl) * sin(phase) * inside) / mean(inside)
      let amplitude = sqrt(cosine^2 + sine^2)
      let code_{$&code}_ripple_uv = amplitude * 1e6
      let code_{$&code}_spur_dbc = 20 * log10(400e6 * amplitude * period / 2)
      print code_{$&code}_ripple_uv code_{$&code}_spur_dbc
    end
    destroy all
    let offset_index = offset_index + 1
  end
  let code_{$&code}_spe_worst_ps = $worst_value * 1e12
  print code_{$&code}_spe_worst_ps
  let code_index = code_index + 1
end
.endc
