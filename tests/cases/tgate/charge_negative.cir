tgate_charge case, 0.8 fC drawn out of 3 pF at the edge
va a 0 1.5
rtie a b 1T
cb b 0 3p
iinject b 0 pulse(0 8n 50n 1n 1n 99n 1)
ical 0 b pulse(0 50n 500n 1n 1n 99n 1)
