* Top level calling a cell that is nowhere
.include mid.spice
.subckt top A B VDD VSS
xmid A B VDD VSS mid
xlost A B no_such_cell
.ends top
