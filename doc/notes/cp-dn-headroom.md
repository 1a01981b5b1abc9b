# pll_cp: DN compliance and the cascode bias

## Failure

The first vcn bias was a single diode-connected NMOS fed with 1/8 of the pump current. Sized as 0.5u/2u it put vcn at 0.80 V at the slow corner and code 9, and the DN current fell by 5.8 % at code 31 (8.6 % at the fast corner) before out came down to 0.35 V. Sized as 1u/1.5u it passed at the slow corner (3.6 % at code 31), but at ss, 1.14 V and −40 °C the DN current at code 0 fell by 6.1 % across the compliance range.

## Cause

The diode runs at a much higher current density than the DN cascodes, so the margin it leaves for the DN sources (vcn less the cascode Vgs) depends on the inversion level. At code 0 the devices are in weak inversion, where the margin is only a few kT/q and shrinks at −40 °C. The DN sources M22 and M28 were then left with 40 mV and sat in triode. At code 31 the diode is strongly inverted and the margin grows until the cascode leaves saturation at the bottom of the range. No single diode size kept both ends within 5 % at every crossing.

## Fix

vcn now comes from M33 (5u/0.2u) on top of M59 (1u/1u), both with their gates at vcn. M33 runs at the current density of the DN cascodes, so vcn is one cascode Vgs plus the drop across M59, which works in triode like a source. The drop follows the code and the temperature in the same way as the headroom the DN sources need. This costs one device.

tb_cp at codes 0, 9 and 31 then gives at most 4.18 % at the slow corner and 3.21 % at ss, 1.14 V and −40 °C (schematic).
