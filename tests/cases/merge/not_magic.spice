* cell from the schematic
.subckt cell A B G VDD
X0 A G B VDD sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=2u
.ends cell
