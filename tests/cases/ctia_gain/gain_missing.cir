ctia_gain case, no amplifier on the output
.include loop.inc
