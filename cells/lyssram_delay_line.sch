v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=TRIM1}
C {opin.sym} -400 -210 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
T {chain, two inverters a trim step} 0 -100 0 0 0.3 0.3 {}
T {minimum, so a step is one inverter pair} 0 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=sMPCH1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=gMPCH1 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=dMPCH1 lab=STAGE1}
C {lab_pin.sym} 20 0 0 0 {name=bMPCH1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNCH1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=dMNCH1 lab=STAGE1}
C {lab_pin.sym} -20 200 0 0 {name=gMNCH1 lab=IN}
C {lab_pin.sym} 20 230 0 0 {name=sMNCH1 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=bMNCH1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPCH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=sMPCH2 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=gMPCH2 lab=STAGE1}
C {lab_pin.sym} 220 30 0 0 {name=dMPCH2 lab=STAGE2}
C {lab_pin.sym} 220 0 0 0 {name=bMPCH2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNCH2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=dMNCH2 lab=STAGE2}
C {lab_pin.sym} 180 200 0 0 {name=gMNCH2 lab=STAGE1}
C {lab_pin.sym} 220 230 0 0 {name=sMNCH2 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=bMNCH2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPCH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=sMPCH3 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=gMPCH3 lab=STAGE2}
C {lab_pin.sym} 420 30 0 0 {name=dMPCH3 lab=STAGE3}
C {lab_pin.sym} 420 0 0 0 {name=bMPCH3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNCH3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=dMNCH3 lab=STAGE3}
C {lab_pin.sym} 380 200 0 0 {name=gMNCH3 lab=STAGE2}
C {lab_pin.sym} 420 230 0 0 {name=sMNCH3 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=bMNCH3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPCH4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=sMPCH4 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=gMPCH4 lab=STAGE3}
C {lab_pin.sym} 620 30 0 0 {name=dMPCH4 lab=STAGE4}
C {lab_pin.sym} 620 0 0 0 {name=bMPCH4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNCH4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=dMNCH4 lab=STAGE4}
C {lab_pin.sym} 580 200 0 0 {name=gMNCH4 lab=STAGE3}
C {lab_pin.sym} 620 230 0 0 {name=sMNCH4 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=bMNCH4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPCH5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=sMPCH5 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=gMPCH5 lab=STAGE4}
C {lab_pin.sym} 820 30 0 0 {name=dMPCH5 lab=STAGE5}
C {lab_pin.sym} 820 0 0 0 {name=bMPCH5 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNCH5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=dMNCH5 lab=STAGE5}
C {lab_pin.sym} 780 200 0 0 {name=gMNCH5 lab=STAGE4}
C {lab_pin.sym} 820 230 0 0 {name=sMNCH5 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=bMNCH5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPCH6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=sMPCH6 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=gMPCH6 lab=STAGE5}
C {lab_pin.sym} 1020 30 0 0 {name=dMPCH6 lab=STAGE6}
C {lab_pin.sym} 1020 0 0 0 {name=bMPCH6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNCH6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=dMNCH6 lab=STAGE6}
C {lab_pin.sym} 980 200 0 0 {name=gMNCH6 lab=STAGE5}
C {lab_pin.sym} 1020 230 0 0 {name=sMNCH6 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=bMNCH6 lab=VSS}
T {trim complements} 1400 -100 0 0 0.3 0.3 {}
T {static, minimum} 1400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPT0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=sMPT0 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=gMPT0 lab=TRIM0}
C {lab_pin.sym} 1420 30 0 0 {name=dMPT0 lab=TRIM0_N}
C {lab_pin.sym} 1420 0 0 0 {name=bMPT0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNT0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=dMNT0 lab=TRIM0_N}
C {lab_pin.sym} 1380 200 0 0 {name=gMNT0 lab=TRIM0}
C {lab_pin.sym} 1420 230 0 0 {name=sMNT0 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=bMNT0 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=sMPT1 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=gMPT1 lab=TRIM1}
C {lab_pin.sym} 1620 30 0 0 {name=dMPT1 lab=TRIM1_N}
C {lab_pin.sym} 1620 0 0 0 {name=bMPT1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=dMNT1 lab=TRIM1_N}
C {lab_pin.sym} 1580 200 0 0 {name=gMNT1 lab=TRIM1}
C {lab_pin.sym} 1620 230 0 0 {name=sMNT1 lab=VSS}
C {lab_pin.sym} 1620 200 0 0 {name=bMNT1 lab=VSS}
T {tap select, one NAND3 a code} 0 400 0 0 0.3 0.3 {}
T {NMOS stack wider: its fall starts the window, the PMOS only resets} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPP01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=sMPP01 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=gMPP01 lab=IN}
C {lab_pin.sym} 20 530 0 0 {name=dMPP01 lab=PICK0_N}
C {lab_pin.sym} 20 500 0 0 {name=bMPP01 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPP02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=sMPP02 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=gMPP02 lab=TRIM1_N}
C {lab_pin.sym} 220 530 0 0 {name=dMPP02 lab=PICK0_N}
C {lab_pin.sym} 220 500 0 0 {name=bMPP02 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPP03 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=sMPP03 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=gMPP03 lab=TRIM0_N}
C {lab_pin.sym} 420 530 0 0 {name=dMPP03 lab=PICK0_N}
C {lab_pin.sym} 420 500 0 0 {name=bMPP03 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNP01 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=dMNP01 lab=PICK0_N}
C {lab_pin.sym} -20 700 0 0 {name=gMNP01 lab=IN}
C {lab_pin.sym} 20 730 0 0 {name=sMNP01 lab=pick0_a}
C {lab_pin.sym} 20 700 0 0 {name=bMNP01 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNP02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=dMNP02 lab=pick0_a}
C {lab_pin.sym} -20 900 0 0 {name=gMNP02 lab=TRIM1_N}
C {lab_pin.sym} 20 930 0 0 {name=sMNP02 lab=pick0_b}
C {lab_pin.sym} 20 900 0 0 {name=bMNP02 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MNP03 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=dMNP03 lab=pick0_b}
C {lab_pin.sym} -20 1100 0 0 {name=gMNP03 lab=TRIM0_N}
C {lab_pin.sym} 20 1130 0 0 {name=sMNP03 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=bMNP03 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=sMPP11 lab=VDD}
C {lab_pin.sym} 780 500 0 0 {name=gMPP11 lab=STAGE2}
C {lab_pin.sym} 820 530 0 0 {name=dMPP11 lab=PICK1_N}
C {lab_pin.sym} 820 500 0 0 {name=bMPP11 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MPP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=sMPP12 lab=VDD}
C {lab_pin.sym} 980 500 0 0 {name=gMPP12 lab=TRIM1_N}
C {lab_pin.sym} 1020 530 0 0 {name=dMPP12 lab=PICK1_N}
C {lab_pin.sym} 1020 500 0 0 {name=bMPP12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=sMPP13 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=gMPP13 lab=TRIM0}
C {lab_pin.sym} 1220 530 0 0 {name=dMPP13 lab=PICK1_N}
C {lab_pin.sym} 1220 500 0 0 {name=bMPP13 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNP11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=dMNP11 lab=PICK1_N}
C {lab_pin.sym} 780 700 0 0 {name=gMNP11 lab=STAGE2}
C {lab_pin.sym} 820 730 0 0 {name=sMNP11 lab=pick1_a}
C {lab_pin.sym} 820 700 0 0 {name=bMNP11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNP12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=dMNP12 lab=pick1_a}
C {lab_pin.sym} 780 900 0 0 {name=gMNP12 lab=TRIM1_N}
C {lab_pin.sym} 820 930 0 0 {name=sMNP12 lab=pick1_b}
C {lab_pin.sym} 820 900 0 0 {name=bMNP12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MNP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=dMNP13 lab=pick1_b}
C {lab_pin.sym} 780 1100 0 0 {name=gMNP13 lab=TRIM0}
C {lab_pin.sym} 820 1130 0 0 {name=sMNP13 lab=VSS}
C {lab_pin.sym} 820 1100 0 0 {name=bMNP13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPP21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=sMPP21 lab=VDD}
C {lab_pin.sym} 1580 500 0 0 {name=gMPP21 lab=STAGE4}
C {lab_pin.sym} 1620 530 0 0 {name=dMPP21 lab=PICK2_N}
C {lab_pin.sym} 1620 500 0 0 {name=bMPP21 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPP22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=sMPP22 lab=VDD}
C {lab_pin.sym} 1780 500 0 0 {name=gMPP22 lab=TRIM1}
C {lab_pin.sym} 1820 530 0 0 {name=dMPP22 lab=PICK2_N}
C {lab_pin.sym} 1820 500 0 0 {name=bMPP22 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MPP23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=sMPP23 lab=VDD}
C {lab_pin.sym} 1980 500 0 0 {name=gMPP23 lab=TRIM0_N}
C {lab_pin.sym} 2020 530 0 0 {name=dMPP23 lab=PICK2_N}
C {lab_pin.sym} 2020 500 0 0 {name=bMPP23 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MNP21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=dMNP21 lab=PICK2_N}
C {lab_pin.sym} 1580 700 0 0 {name=gMNP21 lab=STAGE4}
C {lab_pin.sym} 1620 730 0 0 {name=sMNP21 lab=pick2_a}
C {lab_pin.sym} 1620 700 0 0 {name=bMNP21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MNP22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=dMNP22 lab=pick2_a}
C {lab_pin.sym} 1580 900 0 0 {name=gMNP22 lab=TRIM1}
C {lab_pin.sym} 1620 930 0 0 {name=sMNP22 lab=pick2_b}
C {lab_pin.sym} 1620 900 0 0 {name=bMNP22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MNP23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=dMNP23 lab=pick2_b}
C {lab_pin.sym} 1580 1100 0 0 {name=gMNP23 lab=TRIM0_N}
C {lab_pin.sym} 1620 1130 0 0 {name=sMNP23 lab=VSS}
C {lab_pin.sym} 1620 1100 0 0 {name=bMNP23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MPP31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=sMPP31 lab=VDD}
C {lab_pin.sym} 2380 500 0 0 {name=gMPP31 lab=STAGE6}
C {lab_pin.sym} 2420 530 0 0 {name=dMPP31 lab=PICK3_N}
C {lab_pin.sym} 2420 500 0 0 {name=bMPP31 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 500 0 0 {name=MPP32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 0 {name=sMPP32 lab=VDD}
C {lab_pin.sym} 2580 500 0 0 {name=gMPP32 lab=TRIM1}
C {lab_pin.sym} 2620 530 0 0 {name=dMPP32 lab=PICK3_N}
C {lab_pin.sym} 2620 500 0 0 {name=bMPP32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=MPP33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=sMPP33 lab=VDD}
C {lab_pin.sym} 2780 500 0 0 {name=gMPP33 lab=TRIM0}
C {lab_pin.sym} 2820 530 0 0 {name=dMPP33 lab=PICK3_N}
C {lab_pin.sym} 2820 500 0 0 {name=bMPP33 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MNP31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=dMNP31 lab=PICK3_N}
C {lab_pin.sym} 2380 700 0 0 {name=gMNP31 lab=STAGE6}
C {lab_pin.sym} 2420 730 0 0 {name=sMNP31 lab=pick3_a}
C {lab_pin.sym} 2420 700 0 0 {name=bMNP31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MNP32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=dMNP32 lab=pick3_a}
C {lab_pin.sym} 2380 900 0 0 {name=gMNP32 lab=TRIM1}
C {lab_pin.sym} 2420 930 0 0 {name=sMNP32 lab=pick3_b}
C {lab_pin.sym} 2420 900 0 0 {name=bMNP32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MNP33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 0 {name=dMNP33 lab=pick3_b}
C {lab_pin.sym} 2380 1100 0 0 {name=gMNP33 lab=TRIM0}
C {lab_pin.sym} 2420 1130 0 0 {name=sMNP33 lab=VSS}
C {lab_pin.sym} 2420 1100 0 0 {name=bMNP33 lab=VSS}
T {output NAND4} 0 1300 0 0 0.3 0.3 {}
T {PMOS wider: one of them raises OUT, the tap edge; the NMOS stack only resets} 0 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=sMPO1 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=gMPO1 lab=PICK0_N}
C {lab_pin.sym} 20 1430 0 0 {name=dMPO1 lab=OUT}
C {lab_pin.sym} 20 1400 0 0 {name=bMPO1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=sMPO2 lab=VDD}
C {lab_pin.sym} 180 1400 0 0 {name=gMPO2 lab=PICK1_N}
C {lab_pin.sym} 220 1430 0 0 {name=dMPO2 lab=OUT}
C {lab_pin.sym} 220 1400 0 0 {name=bMPO2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=sMPO3 lab=VDD}
C {lab_pin.sym} 380 1400 0 0 {name=gMPO3 lab=PICK2_N}
C {lab_pin.sym} 420 1430 0 0 {name=dMPO3 lab=OUT}
C {lab_pin.sym} 420 1400 0 0 {name=bMPO3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPO4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=sMPO4 lab=VDD}
C {lab_pin.sym} 580 1400 0 0 {name=gMPO4 lab=PICK3_N}
C {lab_pin.sym} 620 1430 0 0 {name=dMPO4 lab=OUT}
C {lab_pin.sym} 620 1400 0 0 {name=bMPO4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=dMNO1 lab=OUT}
C {lab_pin.sym} -20 1600 0 0 {name=gMNO1 lab=PICK0_N}
C {lab_pin.sym} 20 1630 0 0 {name=sMNO1 lab=out_a}
C {lab_pin.sym} 20 1600 0 0 {name=bMNO1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=dMNO2 lab=out_a}
C {lab_pin.sym} -20 1800 0 0 {name=gMNO2 lab=PICK1_N}
C {lab_pin.sym} 20 1830 0 0 {name=sMNO2 lab=out_b}
C {lab_pin.sym} 20 1800 0 0 {name=bMNO2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNO3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=dMNO3 lab=out_b}
C {lab_pin.sym} -20 2000 0 0 {name=gMNO3 lab=PICK2_N}
C {lab_pin.sym} 20 2030 0 0 {name=sMNO3 lab=out_c}
C {lab_pin.sym} 20 2000 0 0 {name=bMNO3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNO4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=dMNO4 lab=out_c}
C {lab_pin.sym} -20 2200 0 0 {name=gMNO4 lab=PICK3_N}
C {lab_pin.sym} 20 2230 0 0 {name=sMNO4 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=bMNO4 lab=VSS}
