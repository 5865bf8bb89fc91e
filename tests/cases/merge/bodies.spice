* cell, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G B VDD sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=2u pre_layout=0
X1 A M VSS rppd l=10u w=0.5u
X2 M B VSS rppd l=10u w=0.5u
X3 B VSS VSS rppd l=10u w=0.5u
C0 A B 1f
C1 VSS body1 4f
C2 A body1 3f
C3 M body1 1f
C4 body1 body2 8f
C5 VSS body2 6f
C6 B body2 1f
C7 M body2 2f
C8 A body2 1.5f
C9 VSS body3 5f
C10 B body3 0.5f
Rfloat0 body1 0 1e15
Rfloat1 body2 0 1e15
Rfloat2 body3 0 1e15
.ends cell
