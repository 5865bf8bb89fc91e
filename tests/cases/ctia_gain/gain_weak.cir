ctia_gain case, a gain of 10, too weak to hold the output levels
.include loop.inc
eamp out 0 inp inn 10
