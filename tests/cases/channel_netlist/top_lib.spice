* Top level that loads the kit itself
.lib cornerMOShv.lib mos_tt
.include mid.spice
.subckt top A B VDD VSS
xmid A B VDD VSS mid
.ends top
