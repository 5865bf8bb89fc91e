* cell, extracted by Magic
.subckt cell A B G VDD
X0 A G B VDD sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=2u pre_layout=0
X1 B G A VDD sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=2u pre_layout=0
X2 A G VDD VDD sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=2u l=2u pre_layout=0
X3 B G VDD VDD sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=1u l=2u pre_layout=0
.ends cell
