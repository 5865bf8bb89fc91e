* leaf, extracted by Magic, with parallel fingers merged and resistor bodies folded
.subckt leaf A B VDD VSS
X0 A B VSS VSS sg13_hv_nmos ad=1e-12 as=1e-12 pd=2e-06 ps=2e-06 w=2u l=2u pre_layout=0 m=1
C0 A B 1f
.ends leaf
