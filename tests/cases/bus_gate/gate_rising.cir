bus_gate case, 20 fF with 10 fF more above 2 V
vbus bus_src 0 dc 1.5 ac 1
rbus bus_src bus 1k
cknown bus 0 20f
cmore bus more 10f
rmore more 0 r = 'v(bus) > 2 ? 1 : 1e15'
vout out 0 1.5
