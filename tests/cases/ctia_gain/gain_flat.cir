ctia_gain case, 80 dB at every level
.include loop.inc
eamp out 0 inp inn 10000
