* pll_bank differential capacitance at 5 GHz, every bit on over every bit off
.param vcm={0.42*vdd}

vdd vdd 0 {vdd}

* EVERY BIT ON
vonp onp 0 dc {vcm} ac 0.5
vonn onn 0 dc {vcm} ac 0.5 180
xon vdd 0 onp onn vdd vdd vdd vdd vdd pll_bank

* EVERY BIT OFF
voffp offp 0 dc {vcm} ac 0.5
voffn offn 0 dc {vcm} ac 0.5 180
xoff vdd 0 offp offn 0 0 0 0 0 pll_bank

.control
ac lin 1 5e9 5e9
let scale = -1/(2*pi*5e9)
let c_on_ff = 1e15*scale*imag(i(vonp))
let c_off_ff = 1e15*scale*imag(i(voffp))
if c_off_ff le 0 or c_on_ff le 0
  echo "bank capacitance not positive"
  quit 1
end
let ratio = c_on_ff/c_off_ff
print c_on_ff c_off_ff ratio
.endc
.end
