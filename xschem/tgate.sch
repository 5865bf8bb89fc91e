v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass pair} -40 -240 0 0 0.3 0.3 {}
T {1u/0.45u: 2.6 kOhm with PMOS at mid-rail} 50 -160 0 0 0.2 0.2 {}
T {2u/0.4u: hv PMOS at minimum L, twice W for the lower mobility} 50 -10 0 0 0.2 0.2 {}
T {half W: each takes back half the channel charge} 200 -80 0 0 0.2 0.2 {}
T {dummies, half size, opposite phase} 200 -240 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -70 0 0 {name=p4 lab=CK_B}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=MN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 -140 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -110 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 -140 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=CK_B}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -140 0 0 {name=MNDA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -170 0 1 {name=l9 lab=A}
C {lab_pin.sym} 220 -140 0 0 {name=l10 lab=CK_B}
C {lab_pin.sym} 260 -110 0 1 {name=l11 lab=A}
C {lab_pin.sym} 260 -140 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -140 0 0 {name=MNDB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l13 lab=B}
C {lab_pin.sym} 380 -140 0 0 {name=l14 lab=CK_B}
C {lab_pin.sym} 420 -110 0 1 {name=l15 lab=B}
C {lab_pin.sym} 420 -140 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MPDA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l17 lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 260 30 0 1 {name=l19 lab=A}
C {lab_pin.sym} 260 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPDB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=B}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 420 30 0 1 {name=l23 lab=B}
C {lab_pin.sym} 420 0 0 1 {name=l24 lab=VDD}
