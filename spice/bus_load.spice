* Open bus gates of the other channels

* The devices repeat sh_amp's MBN and MBP, so the bus sees the junctions and
* overlaps of every open gate of its group. HELD is their held outputs.
.subckt bus_load BUS HELD VDD VSS gates=47
xmbn HELD VSS BUS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m={gates}
xmbp HELD VDD BUS VDD sg13_hv_pmos w=20u l=0.4u ng=4 m={gates}
.ends bus_load

* Output bus, 3 pF in all as the driving channel sees it
* The open gates of the group's other 47 channels are real devices, less the
* channels that a bench simulates on the bus (channels), whose own gates stand
* in for theirs. 47 gates are 0.586 pF at tt and 1.5 V (a 1 MHz .ac of
* bus_load), and one cap_cmim makes up the other 2.414 pF.
.subckt output_bus BUS HELD VDD VSS channels=1
xgates BUS HELD VDD VSS bus_load gates={48-channels}
xrest BUS VSS cap_cmim w=40.07u l=40.07u m=1
.ends output_bus
