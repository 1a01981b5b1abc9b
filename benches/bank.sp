* pll_bank differential capacitance at 5 GHz, every bit on over every bit off
.param vcm={0.42*vdd}

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* EVERY BIT ON
* The band inputs come through 1 kohm, as from the logic's drivers in the oscillator bench.
vonp onp 0 dc {vcm} ac 0.5
vonn onn 0 dc {vcm} ac 0.5 180
ron4 high on4 1k
ron3 high on3 1k
ron2 high on2 1k
ron1 high on1 1k
ron0 high on0 1k
xon vdd 0 onp onn on4 on3 on2 on1 on0 pll_bank

* EVERY BIT OFF
voffp offp 0 dc {vcm} ac 0.5
voffn offn 0 dc {vcm} ac 0.5 180
roff4 low off4 1k
roff3 low off3 1k
roff2 low off2 1k
roff1 low off1 1k
roff0 low off0 1k
xoff vdd 0 offp offn off4 off3 off2 off1 off0 pll_bank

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
