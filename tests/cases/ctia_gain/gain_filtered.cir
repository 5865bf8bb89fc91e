ctia_gain case, a DC path that holds the levels but passes no signal
.include loop.inc
eamp raw 0 inp inn 10000
rfilter raw out 1g
cfilter out 0 1e3
