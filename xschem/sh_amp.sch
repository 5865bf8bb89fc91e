v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=INN}
C {opin.sym} -500 -180 0 0 {name=p5 lab=OUT}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=BUS}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=SEL}
C {ipin.sym} -500 -90 0 0 {name=p8 lab=SEL_B}
C {ipin.sym} -500 -60 0 0 {name=p9 lab=MODE}
C {ipin.sym} -500 -30 0 0 {name=p10 lab=MODE_B}
C {ipin.sym} -500 0 0 0 {name=p11 lab=VBP}
T {tail legs} -40 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MT0 l=2u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
T {2 units: hold-mode tail, always on} 70 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=MT1 l=2u w=2u ng=1 m=68 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -360 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=TAIL_SW}
C {lab_pin.sym} 20 -360 0 1 {name=l8 lab=VDD}
T {68 units: high-mode tail, 70 uA in all} 70 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=MST l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -250 0 1 {name=l9 lab=TAIL_SW}
C {lab_pin.sym} -20 -220 0 0 {name=l10 lab=MODE_B}
C {lab_pin.sym} 20 -190 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 -220 0 1 {name=l12 lab=VDD}
T {drain-side switch, 30 mV at 68 uA} 70 -230 0 0 0.25 0.25 {}
T {input pair} -40 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 40 0 0 {name=M1 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} -20 40 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 20 70 0 1 {name=l15 lab=ND}
C {lab_pin.sym} 20 40 0 1 {name=l16 lab=TAIL}
T {gm 0.29 mS at 35 uA, body on TAIL for headroom} 70 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=M2 l=0.5u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=N1}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=TAIL}
T {matches M1} 70 170 0 0 0.25 0.25 {}
T {mirror load} -40 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l21 lab=ND}
C {lab_pin.sym} -20 420 0 0 {name=l22 lab=ND}
C {lab_pin.sym} 20 450 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l24 lab=VSS}
T {L=0.5u: fast mirror pole} 70 410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=N1}
C {lab_pin.sym} -20 560 0 0 {name=l26 lab=ND}
C {lab_pin.sym} 20 590 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 560 0 1 {name=l28 lab=VSS}
T {matches M3} 70 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MD l=0.5u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l59 lab=ND}
C {lab_pin.sym} -20 700 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 20 730 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l62 lab=VSS}
T {dummies beside M3 in the ABBA row, gates off} 70 690 0 0 0.25 0.25 {}
T {second stage} 660 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -500 0 0 {name=M5 l=0.5u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 680 -500 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 720 -470 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 -500 0 1 {name=l32 lab=VSS}
T {8 x M3: N1 matches ND with stage 2 at 4 x tail} 770 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -360 0 0 {name=M6 l=2u w=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -390 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 680 -360 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 720 -330 0 1 {name=l35 lab=OUT}
C {lab_pin.sym} 720 -360 0 1 {name=l36 lab=VDD}
T {8 units: hold-mode stage 2} 770 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -220 0 0 {name=M7 l=2u w=2u ng=1 m=272 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -250 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 680 -220 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 720 -190 0 1 {name=l39 lab=OUT_SW}
C {lab_pin.sym} 720 -220 0 1 {name=l40 lab=VDD}
T {272 units: high-mode stage 2, 280 uA in all} 770 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -80 0 0 {name=MS2 l=0.4u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 1 {name=l41 lab=OUT_SW}
C {lab_pin.sym} 680 -80 0 0 {name=l42 lab=MODE_B}
C {lab_pin.sym} 720 -50 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 720 -80 0 1 {name=l44 lab=VDD}
T {drain-side switch, 25 mV at 272 uA with OUT at 2.5 V} 770 -90 0 0 0.25 0.25 {}
T {Miller compensation} 660 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 720 180 0 0 {name=CC model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l45 lab=N1}
C {lab_pin.sym} 720 210 0 1 {name=l46 lab=NZ}
T {1.18 pF} 790 170 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 320 0 0 {name=RZ w=1u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 290 0 1 {name=l47 lab=NZ}
C {lab_pin.sym} 720 350 0 1 {name=l48 lab=OUT}
T {1.6 kOhm: LHP zero lifts the high-mode margin} 790 310 0 0 0.25 0.25 {}
T {VBP charge compensation} 660 440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 720 560 0 0 {name=CK model=cap_cmim w=7.8u l=7.8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l49 lab=VBP}
C {lab_pin.sym} 720 590 0 1 {name=l50 lab=MODE}
T {92 fF} 790 550 0 0 0.25 0.25 {}
T {Switching the legs on pulls VBP down by their channel charge (up to 100 mV).
CK, driven by MODE, returns about that charge at ss_cold and part of it at faster corners.
It is kept this small because a VBP above its hold value would slow the first slots.} 660 620 0 0 0.2 0.2 {}
T {bus gate} 1460 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -500 0 0 {name=MBN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 1480 -500 0 0 {name=l52 lab=SEL}
C {lab_pin.sym} 1520 -470 0 1 {name=l53 lab=BUS}
C {lab_pin.sym} 1520 -500 0 1 {name=l54 lab=VSS}
T {up to 350 Ohm with MBP, about 11 fF on BUS when open} 1570 -510 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -360 0 0 {name=MBP l=0.4u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -390 0 1 {name=l55 lab=BUS}
C {lab_pin.sym} 1480 -360 0 0 {name=l56 lab=SEL_B}
C {lab_pin.sym} 1520 -330 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 1520 -360 0 1 {name=l58 lab=VDD}
T {2 x MBN} 1570 -370 0 0 0.25 0.25 {}
