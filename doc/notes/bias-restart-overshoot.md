# pll_bias: output overshoot at restart

## Failure

With the first start-up kick (M13 1 um by 1 um, M12 1 um by 0.5 um), every output overshot by 77% for a few hundred nanoseconds when pd fell at tt, in tb_bias. After M13 was weakened to 0.3 um by 2 um, the overshoot was gone at tt but still 38% at ff, -40 C, res wcs and 11% at ss, -40 C.

## Cause

The kick pulls the PMOS gate line down while ng, which carries the large gates of M1 and M2, is still rising. M12 only stops the kick once ng is close to its final value, and at -40 C its threshold is highest. Until then the gate line sits below its final level and every mirror output runs high.

## Fix

M12 was widened to 8 um by 0.5 um, so the kick stops well before ng settles, and M13 was made 0.3 um by 4 um, so the kick current stays below the core current. tb_bias now shows no overshoot at tt, slow, fast or any of the four crossings, and start-up after pd falls takes at most 642 ns (slow).
