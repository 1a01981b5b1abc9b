# pll_cp: static offset from the switch drivers

## Failure

In tb_cp_charge at the slow corner, with equal 150 ps UP and DN pulses, the net charge per cycle corresponded to −28 ps at code 0 at the top of the lock window and −23 ps at code 31. The DC mismatch at the same points was under 6 %, about 9 ps of the 150 ps overlap.

## Cause

Each out switch is one gate after its PFD output. The UP switch turns off through the 2u PMOS pull-up of a NAND, while the DN switch turns off through a 1u NMOS pull-down of a NOR. The DN switch therefore stayed on longer, and a difference in on-time appears one for one as static phase offset, whatever the current.

## Fix

The NOR pull-downs (M44, M45, M48, M49) are 2u, so both out switches turn off at about the same time. Both NORs change together to keep the UP and DN dump switches alike. A stronger NOR pull-up (6u or 8u) was tried as well and made the DN pulse wider still, so the pull-ups stay at 4u.

With the pump fed by pll_bias, tb_cp_charge now gives at most 14.5 ps at tt, 8.6 ps at slow and 27.8 ps at fast over codes 0 and 31 and the lock window (schematic). The fast figure comes from the buffer offset (see the charge pump note).
