tgate_charge case, the virtual ground named otherwise
va a 0 1.5
rtie a hold 1T
chold hold 0 1p
iinject 0 hold pulse(0 15n 50n 1n 1n 99n 1)
ical 0 hold pulse(0 50n 500n 1n 1n 99n 1)
