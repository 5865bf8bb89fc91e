v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -80 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=VCLAMP_LO}
C {ipin.sym} -400 10 0 0 {name=p8 lab=VCLAMP_HI}
T {input stage} -40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MT l=2u w=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {8 units: 8 uA tail} 130 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M1 l=2u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=PX}
C {lab_pin.sym} -20 -160 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=VCLAMP_HI}
T {1000 um2 each: white and 1/f noise} 130 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -20 0 0 {name=M2 l=2u w=500u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 20 10 0 1 {name=l10 lab=PD}
C {lab_pin.sym} -20 -20 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 20 -20 0 1 {name=l12 lab=VCLAMP_HI}
T {bulk on VCLAMP_HI: a quiet line, so a VDD step does not reach INN} 130 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M3 l=21u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=D3}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l15 lab=D3}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=VSS}
T {126 um2, W/L=0.29: low gm and 1/f, M4 saturated at X} 130 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M4 l=21u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=X}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=D3}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=VSS}
T {mirror of M3} 130 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MC1 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l103 lab=PX}
C {lab_pin.sym} 20 430 0 1 {name=l104 lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l105 lab=VCLAMP_LO}
C {lab_pin.sym} 20 400 0 1 {name=l106 lab=VCLAMP_HI}
T {holds PX at VCLAMP_LO + Vsg, away from D3, which follows VSS} 130 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=MC2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l107 lab=PD}
C {lab_pin.sym} 20 570 0 1 {name=l108 lab=D3}
C {lab_pin.sym} -20 540 0 0 {name=l109 lab=VCLAMP_LO}
C {lab_pin.sym} 20 540 0 1 {name=l110 lab=VCLAMP_HI}
T {40u/0.5u: at least 0.12 V across the pair at VRST = 0.5 V, ff_hot} 130 530 0 0 0.25 0.25 {}
T {second stage} 560 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=M6 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 620 -270 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 580 -300 0 0 {name=l23 lab=X}
C {lab_pin.sym} 620 -300 0 1 {name=l24 lab=VSS}
T {W/L=40: gm near 250 uS, L=2u lifts X} 730 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -160 0 0 {name=M7 l=2u w=2u ng=1 m=14 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 620 -130 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 580 -160 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 620 -160 0 1 {name=l28 lab=VDD}
T {14 units: 14 uA} 730 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 620 -20 0 0 {name=RZ w=0.5u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -50 0 1 {name=l29 lab=X}
C {lab_pin.sym} 620 10 0 1 {name=l30 lab=CZ}
T {14 kOhm: zero in the left half-plane} 730 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 620 120 0 0 {name=CC model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l31 lab=OUT}
C {lab_pin.sym} 620 150 0 1 {name=l32 lab=CZ}
T {4 pF, bottom plate on CZ, away from INN} 730 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 620 260 0 0 {name=CB model=cap_cmim w=51.6u l=25.75u m=1 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 620 290 0 1 {name=l34 lab=VBP}
T {2 pF: keeps bias noise off OUT above 1 MHz} 730 250 0 0 0.25 0.25 {}
T {low limiter: sinks from X below VCLAMP_LO} 1160 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MTL l=2u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 -270 0 1 {name=l36 lab=TL}
C {lab_pin.sym} 1180 -300 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 1220 -300 0 1 {name=l38 lab=VDD}
T {2 units: 2 uA} 1330 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -160 0 0 {name=MAL l=1u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l39 lab=TL}
C {lab_pin.sym} 1220 -130 0 1 {name=l40 lab=NL}
C {lab_pin.sym} 1180 -160 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 1220 -160 0 1 {name=l42 lab=TL}
T {16u against 8.5u: trips inside the level} 1330 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -20 0 0 {name=MBL l=1u w=8.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l43 lab=TL}
C {lab_pin.sym} 1220 10 0 1 {name=l44 lab=DBL}
C {lab_pin.sym} 1180 -20 0 0 {name=l45 lab=VCLAMP_LO}
C {lab_pin.sym} 1220 -20 0 1 {name=l46 lab=TL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 120 0 0 {name=MDBL l=2u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l47 lab=DBL}
C {lab_pin.sym} 1220 150 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1180 120 0 0 {name=l49 lab=DBL}
C {lab_pin.sym} 1220 120 0 1 {name=l50 lab=VSS}
T {2:1, MRL sinks half of MBL} 1330 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=MRL l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l51 lab=NL}
C {lab_pin.sym} 1220 290 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1180 260 0 0 {name=l53 lab=DBL}
C {lab_pin.sym} 1220 260 0 1 {name=l54 lab=VSS}
T {holds NL at VSS in the dead zone} 1330 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MDL l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l55 lab=NL}
C {lab_pin.sym} 1220 430 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l57 lab=NL}
C {lab_pin.sym} 1220 400 0 1 {name=l58 lab=VSS}
T {short L: fast NL} 1330 390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 540 0 0 {name=MOL l=0.5u w=1u ng=1 m=14 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 510 0 1 {name=l59 lab=X}
C {lab_pin.sym} 1220 570 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1180 540 0 0 {name=l61 lab=NL}
C {lab_pin.sym} 1220 540 0 1 {name=l62 lab=VSS}
T {14x: takes the whole tail} 1330 530 0 0 0.25 0.25 {}
T {high limiter: sources into X above VCLAMP_HI} 1760 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MBN1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1820 -270 0 1 {name=l64 lab=NBM}
C {lab_pin.sym} 1780 -300 0 0 {name=l65 lab=VBP}
C {lab_pin.sym} 1820 -300 0 1 {name=l66 lab=VDD}
T {stacked units: 0.5 uA} 1930 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -160 0 0 {name=MBN2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 1 {name=l67 lab=NBM}
C {lab_pin.sym} 1820 -130 0 1 {name=l68 lab=NB}
C {lab_pin.sym} 1780 -160 0 0 {name=l69 lab=VBP}
C {lab_pin.sym} 1820 -160 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -20 0 0 {name=MNB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -50 0 1 {name=l71 lab=NB}
C {lab_pin.sym} 1820 10 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1780 -20 0 0 {name=l73 lab=NB}
C {lab_pin.sym} 1820 -20 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 120 0 0 {name=MTH l=2u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 1 {name=l75 lab=TH}
C {lab_pin.sym} 1820 150 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1780 120 0 0 {name=l77 lab=NB}
C {lab_pin.sym} 1820 120 0 1 {name=l78 lab=VSS}
T {4x: 2 uA tail} 1930 110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 260 0 0 {name=MAH l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l79 lab=NH}
C {lab_pin.sym} 1820 290 0 1 {name=l80 lab=TH}
C {lab_pin.sym} 1780 260 0 0 {name=l81 lab=OUT}
C {lab_pin.sym} 1820 260 0 1 {name=l82 lab=VSS}
T {8u against 3.8u: trips inside the level} 1930 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MBH l=1u w=3.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l83 lab=DBH}
C {lab_pin.sym} 1820 430 0 1 {name=l84 lab=TH}
C {lab_pin.sym} 1780 400 0 0 {name=l85 lab=VCLAMP_HI}
C {lab_pin.sym} 1820 400 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MDBH l=2u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2420 -270 0 1 {name=l88 lab=DBH}
C {lab_pin.sym} 2380 -300 0 0 {name=l89 lab=DBH}
C {lab_pin.sym} 2420 -300 0 1 {name=l90 lab=VDD}
T {2:1, MRH sources half of MBH} 2530 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -160 0 0 {name=MRH l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -190 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2420 -130 0 1 {name=l92 lab=NH}
C {lab_pin.sym} 2380 -160 0 0 {name=l93 lab=DBH}
C {lab_pin.sym} 2420 -160 0 1 {name=l94 lab=VDD}
T {holds NH at VDD in the dead zone} 2530 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -20 0 0 {name=MDH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -50 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2420 10 0 1 {name=l96 lab=NH}
C {lab_pin.sym} 2380 -20 0 0 {name=l97 lab=NH}
C {lab_pin.sym} 2420 -20 0 1 {name=l98 lab=VDD}
T {short L: fast NH} 2530 -30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 120 0 0 {name=MOH l=0.5u w=1u ng=1 m=14 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2420 150 0 1 {name=l100 lab=X}
C {lab_pin.sym} 2380 120 0 0 {name=l101 lab=NH}
C {lab_pin.sym} 2420 120 0 1 {name=l102 lab=VDD}
T {14x: takes the whole tail} 2530 110 0 0 0.25 0.25 {}
