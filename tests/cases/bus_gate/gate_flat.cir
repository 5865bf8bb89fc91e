bus_gate case, 25 fF at every level
vbus bus_src 0 dc 1.5 ac 1
rbus bus_src bus 1k
cknown bus 0 25f
vout out 0 1.5
