* pll_lf element values and impedance
vin vctrl 0 dc {vdd/2} ac 1
xlf vctrl 0 pll_lf

.control
ac dec 20 100 100meg

* R1, C1 AND C2 FROM ONE FREQUENCY
* The inner node c1 splits the input current, so no fit is needed.
let omega = 2*pi*frequency
let current = -i(vin)
let inner = v(xlf.c1)
let c1_all = -real(current)/(omega*imag(inner))
let c2_all = (imag(current) - omega*c1_all*real(inner))/omega
let r1_all = real((1 - inner)/(current - j(omega*c2_all)))
meas ac r1 find r1_all at=100k
meas ac c1 find c1_all at=100k
meas ac c2 find c2_all at=100k

* IMPEDANCE
let impedance = mag(1/current)
meas ac z_1k find impedance at=1k
meas ac z_100k find impedance at=100k
meas ac z_10meg find impedance at=10meg
.endc
