ctia_gain case, output stuck at the supply
.include loop.inc
vout out 0 3.3
