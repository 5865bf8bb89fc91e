tgate_charge case, 1.5 fC into 1 pF at the edge
va a 0 1.5
rtie a b 1T
cb b 0 1p
iinject 0 b pulse(0 15n 50n 1n 1n 99n 1)
ical 0 b pulse(0 50n 500n 1n 1n 99n 1)
