# Loop preset off the whole deck's lock point

## Failure

With the preset taken straight from the model's calibration, the whole transistor settling run at tt started with
the oscillator 19.6 MHz low. The feedback drifted about 25 ps a cycle against the pump for the first cycles, the
loop had to move C1 by 75 mV, and the run's error stayed up to 410 ps above the model's response to the same step.
agreement_pct read 39.5 % (`signoff sim signoff/pll.toml loop --corner tt`, schematic).

## Cause

The model's band table comes from the oscillator bench, which loads the tank with one pll_div2 and one
pll_cml2cmos and drives vctrl through 5 kohm. In pll_core the same band runs 19.6 MHz lower at tt and 23.4 MHz
lower at fast at the same vctrl (probe of the whole deck, 10 to 20 ns, pump off). The model's lock point is
therefore 75 to 90 mV below the deck's own.

## Fix

- The probe reads the whole deck's frequency and mean vctrl, and with the model's K_vco the bench starts C1 and
  vctrl where the deck itself runs at 5.0 GHz (lock_vctrl_v). The model is then compared with a run that starts in
  lock, as the model does. agreement_pct at tt fell to 12.8 %.
- The model's preset is still refused more than 0.15 V from V_mid. The deck's own lock point is held to the pump's
  compliance range (0.35 V to vdd - 0.35 V) and printed beside its distance from V_mid (lock_offset_from_mid_v).

At fast the deck's own lock point on the model's band lies 0.155 V above V_mid, just outside the lock window, so
the settling run there runs at the window's edge. The offset between the oscillator bench and pll_core has to be
closed in the oscillator bench's loads or in the model's table.
