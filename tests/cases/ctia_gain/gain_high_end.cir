ctia_gain case, 90 dB below 1.5 V and 70 dB above
.include loop.inc
bamp out 0 v = 1.5 + (v(inp, inn) > 0 ? 3162.278 : 31622.78) * v(inp, inn)
