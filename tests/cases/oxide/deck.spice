* thin-oxide scan, known answer
.include "stub.spice"
.include "cells.spice"
va na 0 sin(0.3 0.5 1e9)
vb nb 0 sin(0.5 -0.4 1e9)
vc nc 0 dc 0.7
x1 na nb nc pair
.tran 2p 3n
