# Loop static error and alternation from the detector's inputs

## Failure

At slow the settled error sat near -49 ps (feedback early) although the detector and pump alone lock within -24
to +6 ps. At every corner the error also alternated by about 6 ps from one cycle to the next.

## Cause

- The detector's reference input came from the bench's kit buffer, while its feedback input came straight from
  the output inverter of the last TSPC stage. The two edges had different rates, and the detector's TSPC input
  does not switch at vdd/2, so the edge that it acts on and the edge that the bench reads were not the same
  distance apart on both inputs.
- ref_in also clocked the logic_clk divide-by-2 and fb the cnt_clk divide-by-2. A TSPC clock input loads its
  driver differently in each state, so each edge arrived a few picoseconds earlier or later every other cycle.
- The run stopped inside the R1 C1 tail (see the note on the settling length), which added to the flat part of
  the error at slow.

## Fix

- In pll_core both detector inputs pass through an sg13g2_buf_2 with the same wire estimate (3 fF), so the
  detector sees the same edge rate on both whatever drives ref_in or the divider chain.
- The two divide-by-2 taps hang behind sg13g2_buf_1 buffers of their own, so ref_in and fb each drive two fixed
  buffer inputs.
- The bench reads the phase error at the detector's inputs, the nodes that the model calls the detector. It
  prints pin_skew_ps, the extra offset between ref_in and fb at the core's pins that the two buffers add because
  their inputs come from different drivers. That skew is part of the IP's input-to-feedback offset and is not
  taken out of any figure.

With the first landing's detector and pump, the buffered core gave static errors of -14.8, -32.6 and -21.1 ps at
tt, slow and fast in the substitute's settled run, and alternation of 0.04, 0.43 and 0.41 ps over twenty locked
transistor cycles (`benches/loop.py --substitute`, fixed preset, schematic).

On the detector and pump of the lock-point fix, the whole transistor settling run at tt settles to a static error
of +0.98 ps with alternation below 0.01 ps over its last twenty cycles, and the buffers add -7.09 ps of skew
between the core's pins (`signoff sim signoff/pll.toml loop --corner tt`, schematic).
