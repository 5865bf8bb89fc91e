ctia_gain case, 74 dB with VRST at 0.5 V and 86 dB with VRST at 1.5 V
.include loop.inc
bamp out 0 v = (v(inp) < 1 ? 5000 : 20000) * v(inp, inn)
