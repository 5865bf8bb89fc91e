bus_gate case, bus shorted to ground
vbus bus_src 0 dc 1.5 ac 1
rbus bus_src bus 1k
rshort bus 0 1
cknown bus 0 25f
vout out 0 1.5
