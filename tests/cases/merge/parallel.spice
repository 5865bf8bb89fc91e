* cell, extracted by Magic
.subckt cell A B G VDD
X0 A G B VDD sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=2u pre_layout=0
X1 B G A VDD sg13_hv_pmos ad=5p pd=6u as=9p ps=10u w=2u l=2u pre_layout=0
X2 A G B VDD sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=0.5u pre_layout=0
C0 A B 1f
.ends cell
