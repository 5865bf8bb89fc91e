tgate_charge case, B left at 1.0 V before the edge
va a 0 1.5
vlow low 0 1.0
rtie low b 1T
cb b 0 1p
iinject 0 b pulse(0 15n 50n 1n 1n 99n 1)
ical 0 b pulse(0 50n 500n 1n 1n 99n 1)
