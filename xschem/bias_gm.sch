v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -130 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -100 0 0 {name=p3 lab=VBP_CTIA}
C {opin.sym} -400 -70 0 0 {name=p4 lab=VBP_SH}
T {beta multiplier core} -40 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBP_CORE}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {mirror to the NMOS diode} 70 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=VBP_CORE}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=VBP_CORE}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=VDD}
T {PMOS diode} 70 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {L=4u for strong inversion} 70 -10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=M2 l=4u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l13 lab=VBP_CORE}
C {lab_pin.sym} -20 140 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=DEGEN}
C {lab_pin.sym} 20 140 0 1 {name=l16 lab=VSS}
T {K=4} 70 130 0 0 0.25 0.25 {}
T {R1: 14 straight segments in series, 137.6 kOhm sets 1 uA at tt} 0 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 280 0 0 {name=R1A w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 250 0 1 {name=lr0t lab=DEGEN}
C {lab_pin.sym} 0 310 0 1 {name=lr0b lab=RS1}
C {sg13g2_pr/rppd.sym} 80 280 0 0 {name=R1B w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 250 0 1 {name=lr1t lab=RS1}
C {lab_pin.sym} 80 310 0 1 {name=lr1b lab=RS2}
C {sg13g2_pr/rppd.sym} 160 280 0 0 {name=R1C w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 250 0 1 {name=lr2t lab=RS2}
C {lab_pin.sym} 160 310 0 1 {name=lr2b lab=RS3}
C {sg13g2_pr/rppd.sym} 240 280 0 0 {name=R1D w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 250 0 1 {name=lr3t lab=RS3}
C {lab_pin.sym} 240 310 0 1 {name=lr3b lab=RS4}
C {sg13g2_pr/rppd.sym} 320 280 0 0 {name=R1E w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 250 0 1 {name=lr4t lab=RS4}
C {lab_pin.sym} 320 310 0 1 {name=lr4b lab=RS5}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=R1F w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 250 0 1 {name=lr5t lab=RS5}
C {lab_pin.sym} 400 310 0 1 {name=lr5b lab=RS6}
C {sg13g2_pr/rppd.sym} 480 280 0 0 {name=R1G w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 250 0 1 {name=lr6t lab=RS6}
C {lab_pin.sym} 480 310 0 1 {name=lr6b lab=RS7}
C {sg13g2_pr/rppd.sym} 560 280 0 0 {name=R1H w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 250 0 1 {name=lr7t lab=RS7}
C {lab_pin.sym} 560 310 0 1 {name=lr7b lab=RS8}
C {sg13g2_pr/rppd.sym} 640 280 0 0 {name=R1I w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 250 0 1 {name=lr8t lab=RS8}
C {lab_pin.sym} 640 310 0 1 {name=lr8b lab=RS9}
C {sg13g2_pr/rppd.sym} 720 280 0 0 {name=R1J w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 250 0 1 {name=lr9t lab=RS9}
C {lab_pin.sym} 720 310 0 1 {name=lr9b lab=RS10}
C {sg13g2_pr/rppd.sym} 800 280 0 0 {name=R1K w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 250 0 1 {name=lr10t lab=RS10}
C {lab_pin.sym} 800 310 0 1 {name=lr10b lab=RS11}
C {sg13g2_pr/rppd.sym} 880 280 0 0 {name=R1L w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 250 0 1 {name=lr11t lab=RS11}
C {lab_pin.sym} 880 310 0 1 {name=lr11b lab=RS12}
C {sg13g2_pr/rppd.sym} 960 280 0 0 {name=R1M w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 250 0 1 {name=lr12t lab=RS12}
C {lab_pin.sym} 960 310 0 1 {name=lr12b lab=RS13}
C {sg13g2_pr/rppd.sym} 1040 280 0 0 {name=R1N w=0.5u l=19.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 250 0 1 {name=lr13t lab=RS13}
C {lab_pin.sym} 1040 310 0 1 {name=lr13b lab=VSS}
T {start-up} 460 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l19 lab=VBP_CORE}
C {lab_pin.sym} 480 -300 0 0 {name=l20 lab=KICK}
C {lab_pin.sym} 520 -270 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} 520 -300 0 1 {name=l22 lab=VSS}
T {kicks VBP_CORE into VBN} 570 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -160 0 0 {name=MS2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l23 lab=KICK}
C {lab_pin.sym} 480 -160 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 520 -130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 520 -160 0 1 {name=l26 lab=VSS}
T {release once VBN rises} 570 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CS model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l28 lab=KICK}
T {couples KICK up with the supply ramp} 570 -10 0 0 0.25 0.25 {}
T {KICK is charged only through CS and has no static path.
The start-up draws nothing once VBN is up.} 460 60 0 0 0.2 0.2 {}
T {output branches, 1 uA each at tt} 960 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l30 lab=VBP_CTIA}
C {lab_pin.sym} 1020 -270 0 1 {name=l31 lab=VBP_CTIA}
C {lab_pin.sym} 1020 -300 0 1 {name=l32 lab=VDD}
T {op-amp unit size} 1070 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -160 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l33 lab=VBP_CTIA}
C {lab_pin.sym} 980 -160 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 1020 -130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 -160 0 1 {name=l36 lab=VSS}
T {copy of M1} 1070 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l38 lab=VBP_SH}
C {lab_pin.sym} 1420 -270 0 1 {name=l39 lab=VBP_SH}
C {lab_pin.sym} 1420 -300 0 1 {name=l40 lab=VDD}
T {op-amp unit size} 1470 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -160 0 0 {name=M7 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l41 lab=VBP_SH}
C {lab_pin.sym} 1380 -160 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 1420 -130 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 -160 0 1 {name=l44 lab=VSS}
T {copy of M1} 1470 -170 0 0 0.25 0.25 {}
