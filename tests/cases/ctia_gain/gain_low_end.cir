ctia_gain case, 70 dB below 1.5 V and 90 dB above
.include loop.inc
bamp out 0 v = 1.5 + (v(inp, inn) > 0 ? 31622.78 : 3162.278) * v(inp, inn)
