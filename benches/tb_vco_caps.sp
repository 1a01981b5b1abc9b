* tank capacitance per side, small signal at 5 GHz
.param vcm={0.42*vdd} vmid={vdd/2}

* BANK AT CODE 0 AND 31
vdd vdd 0 {vdd}
vb0p b0p 0 dc {vcm} ac 0.5
vb0n b0n 0 dc {vcm} ac 0.5 180
xb0 vdd 0 b0p b0n 0 0 0 0 0 pll_bank
vb31p b31p 0 dc {vcm} ac 0.5
vb31n b31n 0 dc {vcm} ac 0.5 180
xb31 vdd 0 b31p b31n vdd vdd vdd vdd vdd pll_bank

* CORE AT THE LOCK WINDOW EDGES, MIDDLE AND TOP
vclo clo 0 {vmid-0.15}
vcmid cmid 0 {vmid}
vchi chi 0 {vmid+0.15}
ilo ilo 0 100u
imid imid 0 100u
ihi ihi 0 100u
vlop lop 0 dc {vcm} ac 0.5
vlon lon 0 dc {vcm} ac 0.5 180
xlo vdd 0 ilo clo lop lon pll_vco
vmidp midp 0 dc {vcm} ac 0.5
vmidn midn 0 dc {vcm} ac 0.5 180
xmid vdd 0 imid cmid midp midn pll_vco
vhip hip 0 dc {vcm} ac 0.5
vhin hin 0 dc {vcm} ac 0.5 180
xhi vdd 0 ihi chi hip hin pll_vco
vctop ctop 0 {vdd}
itop itop 0 100u
vtopp topp 0 dc {vcm} ac 0.5
vtopn topn 0 dc {vcm} ac 0.5 180
xtop vdd 0 itop ctop topp topn pll_vco

* DIVIDER CLOCK INPUTS
idiv vdd idb 100u
vdp dp 0 dc {vcm} ac 0.5
vdn dn 0 dc {vcm} ac 0.5 180
xdiv vdd 0 idb dp dn divp divn pll_div2

.control
ac lin 1 5e9 5e9
let scale = -1/(2*pi*5e9*0.5)
let c_bank_off_ff = 1e15*scale*imag(i(vb0p))
let c_bank_on_ff = 1e15*scale*imag(i(vb31p))
let c_core_lo_ff = 1e15*scale*imag(i(vlop))
let c_core_mid_ff = 1e15*scale*imag(i(vmidp))
let c_core_hi_ff = 1e15*scale*imag(i(vhip))
let c_core_top_ff = 1e15*scale*imag(i(vtopp))
let c_div_ff = 1e15*scale*imag(i(vdp))
let q_bank_off = imag(i(vb0p))/real(i(vb0p))
let q_bank_on = imag(i(vb31p))/real(i(vb31p))
print c_bank_off_ff c_bank_on_ff q_bank_off q_bank_on c_core_lo_ff c_core_mid_ff c_core_hi_ff c_core_top_ff c_div_ff
.endc
