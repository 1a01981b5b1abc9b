# pll_vforce: off-state leakage of the gates

## Failure

With the first gate size (NMOS 8 um, PMOS 12 um, each in two fingers, on all three levels), a DC run of one gate that was off showed 0.20 nA into a node at 0.45 V at the slow corner, so about 0.6 nA for the three. That is too close to the 1 nA that vctrl may see when every gate is off.

## Cause

The current is the reverse current of the PMOS drain junction to its n-well at vdd, not channel leakage. In a DC run of single devices, raising the gate length from 0.13 um to 0.3 um did not change it. It scales with the total PMOS width and with the 0.6 V to 0.8 V of reverse bias that a mid-rail vctrl puts across it at 105 C.

## Fix

The PMOS is sized for each level to carry only what the NMOS cannot: 8 um at V_hi, 4 um at V_mid and 2 um at V_lo, 14 um in all. The NMOS, whose junction sees only vctrl against the substrate, takes 8 um at V_lo and V_mid. tb_vforce gives at most 262 pA at the slow corner from 0.35 V to vdd - 0.35 V, and the output resistance stays under 3.9 kohm at every level.
