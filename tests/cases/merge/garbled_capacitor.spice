* cell, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G B VDD sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=2u pre_layout=0
X1 A M VSS rppd l=10u w=0.5u
C1 VSS body1 4f
C2 A body1
C3 M body1 1f
Rfloat0 body1 0 1e15
.ends cell
