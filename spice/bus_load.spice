* Open bus gates of the other channels

* The devices repeat sh_amp's MBN and MBP, so the bus sees the junctions and
* overlaps of every open gate of its group. HELD is their held outputs.
.subckt bus_load BUS HELD VDD VSS gates=47
xmbn HELD VSS BUS VSS sg13_hv_nmos w=10u l=0.45u ng=2 m={gates}
xmbp HELD VDD BUS VDD sg13_hv_pmos w=20u l=0.4u ng=4 m={gates}
.ends bus_load
