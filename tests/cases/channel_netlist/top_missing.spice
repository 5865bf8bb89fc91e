* Top level with a lost include
.include no_such_level.spice
.subckt top A B VDD VSS
xmid A B VDD VSS mid
.ends top
