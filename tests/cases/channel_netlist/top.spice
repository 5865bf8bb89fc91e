* Top level

.include mid.spice

.subckt top A B VDD VSS
xmid A B VDD VSS mid
xleaf A B VDD VSS leaf
xleaf2 A B
+ VSS leaf2
.ends top
