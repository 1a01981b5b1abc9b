# Ten-cycle judge misread the filter charge

## Failure

In a trial of the substitute at tt, one of the ten judged transistor cycles scored a positive net charge for an
error of -94 ps, and the charges of neighbouring cycles ran from -18 to +4 fC while the error moved smoothly.

## Cause

The charge of a cycle was the change of C1 v(c1) + C2 v(vctrl) between two single points half a cycle before
successive reference edges. vctrl carries about 17 mV peak to peak of ripple at the tank's harmonics, which is
about ±10 fC on C2, as large as the pump's charge for 100 ps of error.

## Fix

The judge reads the filter charge as its mean over 1 ns around each point, five oscillator periods, over which
the ripple cancels. The same trial then gave charges that follow the error smoothly, and ten of ten cycles at
slow and fast.
