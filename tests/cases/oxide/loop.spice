* thin-oxide scan over two transients, known answer
.include "stub.spice"
.include "cells.spice"
.param amp=0.5
va na 0 sin(0.3 {amp} 1e9)
vb nb 0 sin(0.5 -0.4 1e9)
vc nc 0 dc 0.7
x1 na nb nc pair
.control
foreach level $amplitudes
  alterparam amp = $level
  reset
  tran 2p 3n
  .include oxide.inc
end
.endc
