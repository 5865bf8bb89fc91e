tgate_charge case, the calibration source left out
va a 0 1.5
rtie a b 1T
cb b 0 1p
iinject 0 b pulse(0 15n 50n 1n 1n 99n 1)
