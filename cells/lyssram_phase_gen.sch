v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=PCH_N}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=WLEN}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=SENSE}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=WREN}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=RWL}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=TAP}
C {opin.sym} -600 -220 0 0 {name=p7 lab=DLY_IN}
C {opin.sym} -600 -190 0 0 {name=p8 lab=WLE}
C {opin.sym} -600 -160 0 0 {name=p9 lab=PCHI_N}
C {opin.sym} -600 -130 0 0 {name=p10 lab=WRI}
C {opin.sym} -600 -100 0 0 {name=p11 lab=EQ}
C {opin.sym} -600 -70 0 0 {name=p12 lab=SMP_N}
C {opin.sym} -600 -40 0 0 {name=p13 lab=PWR}
C {opin.sym} -600 -10 0 0 {name=p14 lab=PWR_N}
C {opin.sym} -600 20 0 0 {name=p15 lab=OLE}
C {iopin.sym} -600 50 0 0 {name=p16 lab=VDD}
C {iopin.sym} -600 80 0 0 {name=p17 lab=VSS}
T {word-line detector and word line closed} 0 -120 0 0 0.3 0.3 {}
T {access-device NMOS against a weak long PMOS, so it trips near the access threshold; twice the old width for a faster release} -40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPDET l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=sMPDET lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=gMPDET lab=RWL}
C {lab_pin.sym} 20 30 0 0 {name=dMPDET lab=RWL_LOW}
C {lab_pin.sym} 20 0 0 0 {name=bMPDET lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNDET l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=dMNDET lab=RWL_LOW}
C {lab_pin.sym} -20 200 0 0 {name=gMNDET lab=RWL}
C {lab_pin.sym} 20 230 0 0 {name=sMNDET lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=bMNDET lab=VSS}
T {minimum; DET is high while the word line is up} 160 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPDI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=sMPDI lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=gMPDI lab=RWL_LOW}
C {lab_pin.sym} 220 30 0 0 {name=dMPDI lab=DET}
C {lab_pin.sym} 220 0 0 0 {name=bMPDI lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNDI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=dMNDI lab=DET}
C {lab_pin.sym} 180 200 0 0 {name=gMNDI lab=RWL_LOW}
C {lab_pin.sym} 220 230 0 0 {name=sMNDI lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=bMNDI lab=VSS}
T {minimum; with the detector they span the word line's fall to 10% of VDD} 360 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=sMPC1 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=gMPC1 lab=DET}
C {lab_pin.sym} 420 30 0 0 {name=dMPC1 lab=CLOSE1}
C {lab_pin.sym} 420 0 0 0 {name=bMPC1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=dMNC1 lab=CLOSE1}
C {lab_pin.sym} 380 200 0 0 {name=gMNC1 lab=DET}
C {lab_pin.sym} 420 230 0 0 {name=sMNC1 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=bMNC1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=sMPC2 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=gMPC2 lab=CLOSE1}
C {lab_pin.sym} 620 30 0 0 {name=dMPC2 lab=CLOSE2}
C {lab_pin.sym} 620 0 0 0 {name=bMPC2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=dMNC2 lab=CLOSE2}
C {lab_pin.sym} 580 200 0 0 {name=gMNC2 lab=CLOSE1}
C {lab_pin.sym} 620 230 0 0 {name=sMNC2 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=bMNC2 lab=VSS}
T {NOR: closed once the detector and its delayed copy are both low} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPWLC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=sMPWLC1 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=gMPWLC1 lab=DET}
C {lab_pin.sym} 820 30 0 0 {name=dMPWLC1 lab=wlc_mid}
C {lab_pin.sym} 820 0 0 0 {name=bMPWLC1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPWLC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=sMPWLC2 lab=wlc_mid}
C {lab_pin.sym} 980 0 0 0 {name=gMPWLC2 lab=CLOSE2}
C {lab_pin.sym} 1020 30 0 0 {name=dMPWLC2 lab=WLC}
C {lab_pin.sym} 1020 0 0 0 {name=bMPWLC2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNWLC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=dMNWLC1 lab=WLC}
C {lab_pin.sym} 780 200 0 0 {name=gMNWLC1 lab=DET}
C {lab_pin.sym} 820 230 0 0 {name=sMNWLC1 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=bMNWLC1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNWLC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=dMNWLC2 lab=WLC}
C {lab_pin.sym} 980 200 0 0 {name=gMNWLC2 lab=CLOSE2}
C {lab_pin.sym} 1020 230 0 0 {name=sMNWLC2 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=bMNWLC2 lab=VSS}
T {matched delay of the address flop and predecoder} 0 480 0 0 0.3 0.3 {}
T {minimum width, 0.2 um long to stretch four stages to the flop delay} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPM1 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=sMPM1 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=gMPM1 lab=WLEN}
C {lab_pin.sym} 20 630 0 0 {name=dMPM1 lab=WLEN_D1}
C {lab_pin.sym} 20 600 0 0 {name=bMPM1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNM1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=dMNM1 lab=WLEN_D1}
C {lab_pin.sym} -20 800 0 0 {name=gMNM1 lab=WLEN}
C {lab_pin.sym} 20 830 0 0 {name=sMNM1 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=bMNM1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPM2 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=sMPM2 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=gMPM2 lab=WLEN_D1}
C {lab_pin.sym} 220 630 0 0 {name=dMPM2 lab=WLEN_D2}
C {lab_pin.sym} 220 600 0 0 {name=bMPM2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNM2 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=dMNM2 lab=WLEN_D2}
C {lab_pin.sym} 180 800 0 0 {name=gMNM2 lab=WLEN_D1}
C {lab_pin.sym} 220 830 0 0 {name=sMNM2 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=bMNM2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPM3 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=sMPM3 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=gMPM3 lab=WLEN_D2}
C {lab_pin.sym} 420 630 0 0 {name=dMPM3 lab=WLEN_D3}
C {lab_pin.sym} 420 600 0 0 {name=bMPM3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNM3 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=dMNM3 lab=WLEN_D3}
C {lab_pin.sym} 380 800 0 0 {name=gMNM3 lab=WLEN_D2}
C {lab_pin.sym} 420 830 0 0 {name=sMNM3 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=bMNM3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPM4 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=sMPM4 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=gMPM4 lab=WLEN_D3}
C {lab_pin.sym} 620 630 0 0 {name=dMPM4 lab=WLD}
C {lab_pin.sym} 620 600 0 0 {name=bMPM4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNM4 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=dMNM4 lab=WLD}
C {lab_pin.sym} 580 800 0 0 {name=gMNM4 lab=WLEN_D3}
C {lab_pin.sym} 620 830 0 0 {name=sMNM4 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=bMNM4 lab=VSS}
T {write flag, minimum} 760 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=sMPWN lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=gMPWN lab=WREN}
C {lab_pin.sym} 820 630 0 0 {name=dMPWN lab=WREN_N}
C {lab_pin.sym} 820 600 0 0 {name=bMPWN lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=dMNWN lab=WREN_N}
C {lab_pin.sym} 780 800 0 0 {name=gMNWN lab=WREN}
C {lab_pin.sym} 820 830 0 0 {name=sMNWN lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=bMNWN lab=VSS}
T {read flag; drives the sample set stack and the delay-line gate} 960 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPSN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=sMPSN lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=gMPSN lab=SENSE}
C {lab_pin.sym} 1020 630 0 0 {name=dMPSN lab=SENSE_N}
C {lab_pin.sym} 1020 600 0 0 {name=bMPSN lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNSN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=dMNSN lab=SENSE_N}
C {lab_pin.sym} 980 800 0 0 {name=gMNSN lab=SENSE}
C {lab_pin.sym} 1020 830 0 0 {name=sMNSN lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=bMNSN lab=VSS}
T {sample-done latch} 0 1080 0 0 0.3 0.3 {}
T {set by TAP during a read; cleared only with SENSE, WLEN and the delayed WLEN all low, so a late WLEN or the old value in the matched delay cannot reopen the word line; PMOS and keepers minimum} -40 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPSET1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=sMPSET1 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=gMPSET1 lab=TAP}
C {lab_pin.sym} 20 1230 0 0 {name=dMPSET1 lab=done_up}
C {lab_pin.sym} 20 1200 0 0 {name=bMPSET1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPSET2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=sMPSET2 lab=VDD}
C {lab_pin.sym} 180 1200 0 0 {name=gMPSET2 lab=SENSE}
C {lab_pin.sym} 220 1230 0 0 {name=dMPSET2 lab=done_up}
C {lab_pin.sym} 220 1200 0 0 {name=bMPSET2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPHOLD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=sMPHOLD lab=done_up}
C {lab_pin.sym} 380 1200 0 0 {name=gMPHOLD lab=DONE}
C {lab_pin.sym} 420 1230 0 0 {name=dMPHOLD lab=DONE_N}
C {lab_pin.sym} 420 1200 0 0 {name=bMPHOLD lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPCLR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=sMPCLR1 lab=done_up}
C {lab_pin.sym} 580 1200 0 0 {name=gMPCLR1 lab=SENSE}
C {lab_pin.sym} 620 1230 0 0 {name=dMPCLR1 lab=clear_a}
C {lab_pin.sym} 620 1200 0 0 {name=bMPCLR1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPCLR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=sMPCLR2 lab=clear_a}
C {lab_pin.sym} 580 1400 0 0 {name=gMPCLR2 lab=WLEN}
C {lab_pin.sym} 620 1430 0 0 {name=dMPCLR2 lab=clear_b}
C {lab_pin.sym} 620 1400 0 0 {name=bMPCLR2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPCLR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=sMPCLR3 lab=clear_b}
C {lab_pin.sym} 580 1600 0 0 {name=gMPCLR3 lab=WLD}
C {lab_pin.sym} 620 1630 0 0 {name=dMPCLR3 lab=DONE_N}
C {lab_pin.sym} 620 1600 0 0 {name=bMPCLR3 lab=VDD}
T {set stack 1 um, the tap edge closes the word line for good} -40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNSET1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=dMNSET1 lab=DONE_N}
C {lab_pin.sym} -20 1400 0 0 {name=gMNSET1 lab=TAP}
C {lab_pin.sym} 20 1430 0 0 {name=sMNSET1 lab=set_mid}
C {lab_pin.sym} 20 1400 0 0 {name=bMNSET1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNSET2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=dMNSET2 lab=set_mid}
C {lab_pin.sym} -20 1600 0 0 {name=gMNSET2 lab=SENSE}
C {lab_pin.sym} 20 1630 0 0 {name=sMNSET2 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=bMNSET2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNHOLD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=dMNHOLD lab=DONE_N}
C {lab_pin.sym} 180 1400 0 0 {name=gMNHOLD lab=DONE}
C {lab_pin.sym} 220 1430 0 0 {name=sMNHOLD lab=hold_mid}
C {lab_pin.sym} 220 1400 0 0 {name=bMNHOLD lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MNKEEP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=dMNKEEP1 lab=hold_mid}
C {lab_pin.sym} 180 1600 0 0 {name=gMNKEEP1 lab=SENSE}
C {lab_pin.sym} 220 1630 0 0 {name=sMNKEEP1 lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=bMNKEEP1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MNKEEP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=dMNKEEP2 lab=hold_mid}
C {lab_pin.sym} 380 1600 0 0 {name=gMNKEEP2 lab=WLEN}
C {lab_pin.sym} 420 1630 0 0 {name=sMNKEEP2 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=bMNKEEP2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MNKEEP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=dMNKEEP3 lab=hold_mid}
C {lab_pin.sym} 380 1800 0 0 {name=gMNKEEP3 lab=WLD}
C {lab_pin.sym} 420 1830 0 0 {name=sMNKEEP3 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=bMNKEEP3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPDONE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=sMPDONE lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=gMPDONE lab=DONE_N}
C {lab_pin.sym} 820 1230 0 0 {name=dMPDONE lab=DONE}
C {lab_pin.sym} 820 1200 0 0 {name=bMPDONE lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNDONE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=dMNDONE lab=DONE}
C {lab_pin.sym} 780 1400 0 0 {name=gMNDONE lab=DONE_N}
C {lab_pin.sym} 820 1430 0 0 {name=sMNDONE lab=VSS}
C {lab_pin.sym} 820 1400 0 0 {name=bMNDONE lab=VSS}
T {seen latch: set once RWL comes up during a read, cleared when SENSE falls} 1200 1080 0 0 0.3 0.3 {}
T {RWL itself on the set stack, next to the output, so a short word-line pulse is still caught; the long keeper gives way} 1160 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPSEEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=sMPSEEN1 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=gMPSEEN1 lab=SENSE}
C {lab_pin.sym} 1220 1230 0 0 {name=dMPSEEN1 lab=SEEN_N}
C {lab_pin.sym} 1220 1200 0 0 {name=bMPSEEN1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPSEEN2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=sMPSEEN2 lab=VDD}
C {lab_pin.sym} 1380 1200 0 0 {name=gMPSEEN2 lab=SEEN}
C {lab_pin.sym} 1420 1230 0 0 {name=dMPSEEN2 lab=SEEN_N}
C {lab_pin.sym} 1420 1200 0 0 {name=bMPSEEN2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNSEEN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=dMNSEEN1 lab=SEEN_N}
C {lab_pin.sym} 1180 1400 0 0 {name=gMNSEEN1 lab=RWL}
C {lab_pin.sym} 1220 1430 0 0 {name=sMNSEEN1 lab=seen_mid}
C {lab_pin.sym} 1220 1400 0 0 {name=bMNSEEN1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNSEEN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=dMNSEEN2 lab=seen_mid}
C {lab_pin.sym} 1180 1600 0 0 {name=gMNSEEN2 lab=SENSE}
C {lab_pin.sym} 1220 1630 0 0 {name=sMNSEEN2 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=bMNSEEN2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MNSEEN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=dMNSEEN3 lab=SEEN_N}
C {lab_pin.sym} 1380 1400 0 0 {name=gMNSEEN3 lab=SEEN}
C {lab_pin.sym} 1420 1430 0 0 {name=sMNSEEN3 lab=seen_mid}
C {lab_pin.sym} 1420 1400 0 0 {name=bMNSEEN3 lab=VSS}
T {wide PMOS, trips early on the fall of SEEN_N} 1560 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPSEEN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=sMPSEEN lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=gMPSEEN lab=SEEN_N}
C {lab_pin.sym} 1620 1230 0 0 {name=dMPSEEN lab=SEEN}
C {lab_pin.sym} 1620 1200 0 0 {name=bMPSEEN lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MNSEEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=dMNSEEN lab=SEEN}
C {lab_pin.sym} 1580 1400 0 0 {name=gMNSEEN lab=SEEN_N}
C {lab_pin.sym} 1620 1430 0 0 {name=sMNSEEN lab=VSS}
C {lab_pin.sym} 1620 1400 0 0 {name=bMNSEEN lab=VSS}
T {equalize, NOR of SENSE and PWR} 0 1880 0 0 0.3 0.3 {}
T {NMOS for the fall into 17 fF, the read starts on it; series PMOS the same, the rise is off the read path} -40 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPEQ1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=sMPEQ1 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=gMPEQ1 lab=SENSE}
C {lab_pin.sym} 20 2030 0 0 {name=dMPEQ1 lab=eq_mid}
C {lab_pin.sym} 20 2000 0 0 {name=bMPEQ1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPEQ2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=sMPEQ2 lab=eq_mid}
C {lab_pin.sym} -20 2200 0 0 {name=gMPEQ2 lab=PWR}
C {lab_pin.sym} 20 2230 0 0 {name=dMPEQ2 lab=EQ}
C {lab_pin.sym} 20 2200 0 0 {name=bMPEQ2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=MNEQ1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=dMNEQ1 lab=EQ}
C {lab_pin.sym} 180 2200 0 0 {name=gMNEQ1 lab=SENSE}
C {lab_pin.sym} 220 2230 0 0 {name=sMNEQ1 lab=VSS}
C {lab_pin.sym} 220 2200 0 0 {name=bMNEQ1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MNEQ2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=dMNEQ2 lab=EQ}
C {lab_pin.sym} 380 2200 0 0 {name=gMNEQ2 lab=PWR}
C {lab_pin.sym} 420 2230 0 0 {name=sMNEQ2 lab=VSS}
C {lab_pin.sym} 420 2200 0 0 {name=bMNEQ2 lab=VSS}
T {sample: set with SENSE high, EQ and PWR off and the precharge still on; ends once DONE and SEEN are set and the detector says RWL has fallen} 0 2480 0 0 0.3 0.3 {}
T {PMOS set stack 2 um, EQ next to the output because it comes last; keeper minimum, given way by the release} -40 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPSMP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=sMPSMP1 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=gMPSMP1 lab=PWR}
C {lab_pin.sym} 20 2630 0 0 {name=dMPSMP1 lab=smp_a}
C {lab_pin.sym} 20 2600 0 0 {name=bMPSMP1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPSMP2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=sMPSMP2 lab=smp_a}
C {lab_pin.sym} -20 2800 0 0 {name=gMPSMP2 lab=PCHI_N}
C {lab_pin.sym} 20 2830 0 0 {name=dMPSMP2 lab=smp_b}
C {lab_pin.sym} 20 2800 0 0 {name=bMPSMP2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=MPSMP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=sMPSMP3 lab=smp_a}
C {lab_pin.sym} 180 2800 0 0 {name=gMPSMP3 lab=SMP_N}
C {lab_pin.sym} 220 2830 0 0 {name=dMPSMP3 lab=smp_b}
C {lab_pin.sym} 220 2800 0 0 {name=bMPSMP3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPSMP4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=sMPSMP4 lab=smp_b}
C {lab_pin.sym} -20 3000 0 0 {name=gMPSMP4 lab=SENSE_N}
C {lab_pin.sym} 20 3030 0 0 {name=dMPSMP4 lab=smp_c}
C {lab_pin.sym} 20 3000 0 0 {name=bMPSMP4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPSMP5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=sMPSMP5 lab=smp_c}
C {lab_pin.sym} -20 3200 0 0 {name=gMPSMP5 lab=EQ}
C {lab_pin.sym} 20 3230 0 0 {name=dMPSMP5 lab=SAMPLE}
C {lab_pin.sym} 20 3200 0 0 {name=bMPSMP5 lab=VDD}
T {reset minimum; release 1.2 um with the detector output next to the output, its rise ends the sample} 360 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=MNSMP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=dMNSMP1 lab=SAMPLE}
C {lab_pin.sym} 380 3200 0 0 {name=gMNSMP1 lab=SENSE_N}
C {lab_pin.sym} 420 3230 0 0 {name=sMNSMP1 lab=VSS}
C {lab_pin.sym} 420 3200 0 0 {name=bMNSMP1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=MNSMP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3170 0 0 {name=dMNSMP2 lab=SAMPLE}
C {lab_pin.sym} 580 3200 0 0 {name=gMNSMP2 lab=RWL_LOW}
C {lab_pin.sym} 620 3230 0 0 {name=sMNSMP2 lab=smp_d}
C {lab_pin.sym} 620 3200 0 0 {name=bMNSMP2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3400 0 0 {name=MNSMP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3370 0 0 {name=dMNSMP3 lab=smp_d}
C {lab_pin.sym} 580 3400 0 0 {name=gMNSMP3 lab=SEEN}
C {lab_pin.sym} 620 3430 0 0 {name=sMNSMP3 lab=smp_e}
C {lab_pin.sym} 620 3400 0 0 {name=bMNSMP3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=MNSMP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=dMNSMP4 lab=smp_e}
C {lab_pin.sym} 580 3600 0 0 {name=gMNSMP4 lab=DONE}
C {lab_pin.sym} 620 3630 0 0 {name=sMNSMP4 lab=VSS}
C {lab_pin.sym} 620 3600 0 0 {name=bMNSMP4 lab=VSS}
T {66 fF of pass gates and wire; the NMOS edge starts the sample, the PMOS edge ends it} 960 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3000 0 0 {name=MPSMPD l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2970 0 0 {name=sMPSMPD lab=VDD}
C {lab_pin.sym} 980 3000 0 0 {name=gMPSMPD lab=SAMPLE}
C {lab_pin.sym} 1020 3030 0 0 {name=dMPSMPD lab=SMP_N}
C {lab_pin.sym} 1020 3000 0 0 {name=bMPSMPD lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3200 0 0 {name=MNSMPD l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 0 {name=dMNSMPD lab=SMP_N}
C {lab_pin.sym} 980 3200 0 0 {name=gMNSMPD lab=SAMPLE}
C {lab_pin.sym} 1020 3230 0 0 {name=sMNSMPD lab=VSS}
C {lab_pin.sym} 1020 3200 0 0 {name=bMNSMPD lab=VSS}
T {senses the SMP_N line; 0.2 um long so that SMP_N leads PCHI_N by more than 0.2 ns at tt} 1360 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3000 0 0 {name=MPSD l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 0 {name=sMPSD lab=VDD}
C {lab_pin.sym} 1380 3000 0 0 {name=gMPSD lab=SMP_N}
C {lab_pin.sym} 1420 3030 0 0 {name=dMPSD lab=SAMPLED}
C {lab_pin.sym} 1420 3000 0 0 {name=bMPSD lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3200 0 0 {name=MNSD l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3170 0 0 {name=dMNSD lab=SAMPLED}
C {lab_pin.sym} 1380 3200 0 0 {name=gMNSD lab=SMP_N}
C {lab_pin.sym} 1420 3230 0 0 {name=sMNSD lab=VSS}
C {lab_pin.sym} 1420 3200 0 0 {name=bMNSD lab=VSS}
T {precharge: off after the sample has started or on a write, back on only once the word line is closed after the fall} 0 3880 0 0 0.3 0.3 {}
T {release stack 0.8 um; holds and PMOS minimum} -40 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MPPCH1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=sMPPCH1 lab=VDD}
C {lab_pin.sym} -20 4000 0 0 {name=gMPPCH1 lab=PCH_N}
C {lab_pin.sym} 20 4030 0 0 {name=dMPPCH1 lab=pch_c}
C {lab_pin.sym} 20 4000 0 0 {name=bMPPCH1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4000 0 0 {name=MPPCH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3970 0 0 {name=sMPPCH2 lab=VDD}
C {lab_pin.sym} 180 4000 0 0 {name=gMPPCH2 lab=SAMPLED}
C {lab_pin.sym} 220 4030 0 0 {name=dMPPCH2 lab=pch_d}
C {lab_pin.sym} 220 4000 0 0 {name=bMPPCH2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4200 0 0 {name=MPPCH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4170 0 0 {name=sMPPCH3 lab=pch_d}
C {lab_pin.sym} 180 4200 0 0 {name=gMPPCH3 lab=WREN}
C {lab_pin.sym} 220 4230 0 0 {name=dMPPCH3 lab=pch_c}
C {lab_pin.sym} 220 4200 0 0 {name=bMPPCH3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4200 0 0 {name=MPPCH4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 4170 0 0 {name=sMPPCH4 lab=pch_c}
C {lab_pin.sym} 380 4200 0 0 {name=gMPPCH4 lab=PCHI_N}
C {lab_pin.sym} 420 4230 0 0 {name=dMPPCH4 lab=PCH_ON}
C {lab_pin.sym} 420 4200 0 0 {name=bMPPCH4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4200 0 0 {name=MPPCH5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4170 0 0 {name=sMPPCH5 lab=pch_c}
C {lab_pin.sym} 580 4200 0 0 {name=gMPPCH5 lab=PCH_N}
C {lab_pin.sym} 620 4230 0 0 {name=dMPPCH5 lab=pch_e}
C {lab_pin.sym} 620 4200 0 0 {name=bMPPCH5 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4400 0 0 {name=MPPCH6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4370 0 0 {name=sMPPCH6 lab=pch_e}
C {lab_pin.sym} 580 4400 0 0 {name=gMPPCH6 lab=DET}
C {lab_pin.sym} 620 4430 0 0 {name=dMPPCH6 lab=pch_f}
C {lab_pin.sym} 620 4400 0 0 {name=bMPPCH6 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4600 0 0 {name=MPPCH7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 4570 0 0 {name=sMPPCH7 lab=pch_f}
C {lab_pin.sym} 580 4600 0 0 {name=gMPPCH7 lab=CLOSE2}
C {lab_pin.sym} 620 4630 0 0 {name=dMPPCH7 lab=PCH_ON}
C {lab_pin.sym} 620 4600 0 0 {name=bMPPCH7 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4200 0 0 {name=MNPCH1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4170 0 0 {name=dMNPCH1 lab=PCH_ON}
C {lab_pin.sym} 780 4200 0 0 {name=gMNPCH1 lab=PCH_N}
C {lab_pin.sym} 820 4230 0 0 {name=sMNPCH1 lab=pch_a}
C {lab_pin.sym} 820 4200 0 0 {name=bMNPCH1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4400 0 0 {name=MNPCH2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4370 0 0 {name=dMNPCH2 lab=pch_a}
C {lab_pin.sym} 780 4400 0 0 {name=gMNPCH2 lab=SAMPLED}
C {lab_pin.sym} 820 4430 0 0 {name=sMNPCH2 lab=VSS}
C {lab_pin.sym} 820 4400 0 0 {name=bMNPCH2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4400 0 0 {name=MNPCH3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4370 0 0 {name=dMNPCH3 lab=pch_a}
C {lab_pin.sym} 980 4400 0 0 {name=gMNPCH3 lab=WREN}
C {lab_pin.sym} 1020 4430 0 0 {name=sMNPCH3 lab=VSS}
C {lab_pin.sym} 1020 4400 0 0 {name=bMNPCH3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4200 0 0 {name=MNPCH4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4170 0 0 {name=dMNPCH4 lab=PCH_ON}
C {lab_pin.sym} 1180 4200 0 0 {name=gMNPCH4 lab=PCHI_N}
C {lab_pin.sym} 1220 4230 0 0 {name=sMNPCH4 lab=pch_b}
C {lab_pin.sym} 1220 4200 0 0 {name=bMNPCH4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4400 0 0 {name=MNPCH5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4370 0 0 {name=dMNPCH5 lab=pch_b}
C {lab_pin.sym} 1180 4400 0 0 {name=gMNPCH5 lab=PCH_N}
C {lab_pin.sym} 1220 4430 0 0 {name=sMNPCH5 lab=VSS}
C {lab_pin.sym} 1220 4400 0 0 {name=bMNPCH5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 4400 0 0 {name=MNPCH6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 4370 0 0 {name=dMNPCH6 lab=pch_b}
C {lab_pin.sym} 1380 4400 0 0 {name=gMNPCH6 lab=DET}
C {lab_pin.sym} 1420 4430 0 0 {name=sMNPCH6 lab=VSS}
C {lab_pin.sym} 1420 4400 0 0 {name=bMNPCH6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 4400 0 0 {name=MNPCH7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 4370 0 0 {name=dMNPCH7 lab=pch_b}
C {lab_pin.sym} 1580 4400 0 0 {name=gMNPCH7 lab=CLOSE2}
C {lab_pin.sym} 1620 4430 0 0 {name=sMNPCH7 lab=VSS}
C {lab_pin.sym} 1620 4400 0 0 {name=bMNPCH7 lab=VSS}
T {36 fF of precharge gates and wire; PMOS for the release, which gates the word line} 1760 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4200 0 0 {name=MPPCHD l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4170 0 0 {name=sMPPCHD lab=VDD}
C {lab_pin.sym} 1780 4200 0 0 {name=gMPPCHD lab=PCH_ON}
C {lab_pin.sym} 1820 4230 0 0 {name=dMPPCHD lab=PCHI_N}
C {lab_pin.sym} 1820 4200 0 0 {name=bMPPCHD lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4400 0 0 {name=MNPCHD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4370 0 0 {name=dMNPCHD lab=PCHI_N}
C {lab_pin.sym} 1780 4400 0 0 {name=gMNPCHD lab=PCH_ON}
C {lab_pin.sym} 1820 4430 0 0 {name=sMNPCHD lab=VSS}
C {lab_pin.sym} 1820 4400 0 0 {name=bMNPCHD lab=VSS}
T {write drivers: on after the matched delay, held until the word line is closed} 0 4880 0 0 0.3 0.3 {}
T {set 0.3 um, hold minimum} -40 4920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5000 0 0 {name=MPWRI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4970 0 0 {name=sMPWRI1 lab=VDD}
C {lab_pin.sym} -20 5000 0 0 {name=gMPWRI1 lab=WREN}
C {lab_pin.sym} 20 5030 0 0 {name=dMPWRI1 lab=wri_c}
C {lab_pin.sym} 20 5000 0 0 {name=bMPWRI1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 5000 0 0 {name=MPWRI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 4970 0 0 {name=sMPWRI2 lab=VDD}
C {lab_pin.sym} 180 5000 0 0 {name=gMPWRI2 lab=WLD}
C {lab_pin.sym} 220 5030 0 0 {name=dMPWRI2 lab=wri_c}
C {lab_pin.sym} 220 5000 0 0 {name=bMPWRI2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5200 0 0 {name=MPWRI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5170 0 0 {name=sMPWRI3 lab=wri_c}
C {lab_pin.sym} 380 5200 0 0 {name=gMPWRI3 lab=WRI}
C {lab_pin.sym} 420 5230 0 0 {name=dMPWRI3 lab=WRI_N}
C {lab_pin.sym} 420 5200 0 0 {name=bMPWRI3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5200 0 0 {name=MPWRI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5170 0 0 {name=sMPWRI4 lab=wri_c}
C {lab_pin.sym} 580 5200 0 0 {name=gMPWRI4 lab=DET}
C {lab_pin.sym} 620 5230 0 0 {name=dMPWRI4 lab=wri_d}
C {lab_pin.sym} 620 5200 0 0 {name=bMPWRI4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5400 0 0 {name=MPWRI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 5370 0 0 {name=sMPWRI5 lab=wri_d}
C {lab_pin.sym} 580 5400 0 0 {name=gMPWRI5 lab=CLOSE2}
C {lab_pin.sym} 620 5430 0 0 {name=dMPWRI5 lab=WRI_N}
C {lab_pin.sym} 620 5400 0 0 {name=bMPWRI5 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5200 0 0 {name=MNWRI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5170 0 0 {name=dMNWRI1 lab=WRI_N}
C {lab_pin.sym} 780 5200 0 0 {name=gMNWRI1 lab=WREN}
C {lab_pin.sym} 820 5230 0 0 {name=sMNWRI1 lab=wri_a}
C {lab_pin.sym} 820 5200 0 0 {name=bMNWRI1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5400 0 0 {name=MNWRI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5370 0 0 {name=dMNWRI2 lab=wri_a}
C {lab_pin.sym} 780 5400 0 0 {name=gMNWRI2 lab=WLD}
C {lab_pin.sym} 820 5430 0 0 {name=sMNWRI2 lab=VSS}
C {lab_pin.sym} 820 5400 0 0 {name=bMNWRI2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5200 0 0 {name=MNWRI3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5170 0 0 {name=dMNWRI3 lab=WRI_N}
C {lab_pin.sym} 980 5200 0 0 {name=gMNWRI3 lab=WRI}
C {lab_pin.sym} 1020 5230 0 0 {name=sMNWRI3 lab=wri_b}
C {lab_pin.sym} 1020 5200 0 0 {name=bMNWRI3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 5400 0 0 {name=MNWRI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5370 0 0 {name=dMNWRI4 lab=wri_b}
C {lab_pin.sym} 980 5400 0 0 {name=gMNWRI4 lab=DET}
C {lab_pin.sym} 1020 5430 0 0 {name=sMNWRI4 lab=VSS}
C {lab_pin.sym} 1020 5400 0 0 {name=bMNWRI4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5400 0 0 {name=MNWRI5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5370 0 0 {name=dMNWRI5 lab=wri_b}
C {lab_pin.sym} 1180 5400 0 0 {name=gMNWRI5 lab=CLOSE2}
C {lab_pin.sym} 1220 5430 0 0 {name=sMNWRI5 lab=VSS}
C {lab_pin.sym} 1220 5400 0 0 {name=bMNWRI5 lab=VSS}
T {32 fF of write-driver gates and wire, off the read path} 1360 5460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 5200 0 0 {name=MPWRID l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 5170 0 0 {name=sMPWRID lab=VDD}
C {lab_pin.sym} 1380 5200 0 0 {name=gMPWRID lab=WRI_N}
C {lab_pin.sym} 1420 5230 0 0 {name=dMPWRID lab=WRI}
C {lab_pin.sym} 1420 5200 0 0 {name=bMPWRID lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 5400 0 0 {name=MNWRID l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 5370 0 0 {name=dMNWRID lab=WRI}
C {lab_pin.sym} 1380 5400 0 0 {name=gMNWRID lab=WRI_N}
C {lab_pin.sym} 1420 5430 0 0 {name=sMNWRID lab=VSS}
C {lab_pin.sym} 1420 5400 0 0 {name=bMNWRID lab=VSS}
T {word-line enable: delayed WLEN, precharge off, not DONE, and on a write the drivers already on} 0 5880 0 0 0.3 0.3 {}
T {request gate minimum, off the critical edge} -40 5920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6000 0 0 {name=MPARM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5970 0 0 {name=sMPARM1 lab=VDD}
C {lab_pin.sym} -20 6000 0 0 {name=gMPARM1 lab=WLEN}
C {lab_pin.sym} 20 6030 0 0 {name=dMPARM1 lab=ARM_N}
C {lab_pin.sym} 20 6000 0 0 {name=bMPARM1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 6000 0 0 {name=MPARM2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 5970 0 0 {name=sMPARM2 lab=VDD}
C {lab_pin.sym} 180 6000 0 0 {name=gMPARM2 lab=WLD}
C {lab_pin.sym} 220 6030 0 0 {name=dMPARM2 lab=ARM_N}
C {lab_pin.sym} 220 6000 0 0 {name=bMPARM2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6000 0 0 {name=MPARM3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5970 0 0 {name=sMPARM3 lab=VDD}
C {lab_pin.sym} 380 6000 0 0 {name=gMPARM3 lab=WREN_N}
C {lab_pin.sym} 420 6030 0 0 {name=dMPARM3 lab=arm_c}
C {lab_pin.sym} 420 6000 0 0 {name=bMPARM3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 6200 0 0 {name=MPARM4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 6170 0 0 {name=sMPARM4 lab=arm_c}
C {lab_pin.sym} 380 6200 0 0 {name=gMPARM4 lab=WRI}
C {lab_pin.sym} 420 6230 0 0 {name=dMPARM4 lab=ARM_N}
C {lab_pin.sym} 420 6200 0 0 {name=bMPARM4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6200 0 0 {name=MNARM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6170 0 0 {name=dMNARM1 lab=ARM_N}
C {lab_pin.sym} 580 6200 0 0 {name=gMNARM1 lab=WLEN}
C {lab_pin.sym} 620 6230 0 0 {name=sMNARM1 lab=arm_a}
C {lab_pin.sym} 620 6200 0 0 {name=bMNARM1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6400 0 0 {name=MNARM2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6370 0 0 {name=dMNARM2 lab=arm_a}
C {lab_pin.sym} 580 6400 0 0 {name=gMNARM2 lab=WLD}
C {lab_pin.sym} 620 6430 0 0 {name=sMNARM2 lab=arm_b}
C {lab_pin.sym} 620 6400 0 0 {name=bMNARM2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6600 0 0 {name=MNARM3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 6570 0 0 {name=dMNARM3 lab=arm_b}
C {lab_pin.sym} 580 6600 0 0 {name=gMNARM3 lab=WREN_N}
C {lab_pin.sym} 620 6630 0 0 {name=sMNARM3 lab=VSS}
C {lab_pin.sym} 620 6600 0 0 {name=bMNARM3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6600 0 0 {name=MNARM4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 6570 0 0 {name=dMNARM4 lab=arm_b}
C {lab_pin.sym} 780 6600 0 0 {name=gMNARM4 lab=WRI}
C {lab_pin.sym} 820 6630 0 0 {name=sMNARM4 lab=VSS}
C {lab_pin.sym} 820 6600 0 0 {name=bMNARM4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 6000 0 0 {name=MPARMI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5970 0 0 {name=sMPARMI lab=VDD}
C {lab_pin.sym} 980 6000 0 0 {name=gMPARMI lab=ARM_N}
C {lab_pin.sym} 1020 6030 0 0 {name=dMPARMI lab=ARM}
C {lab_pin.sym} 1020 6000 0 0 {name=bMPARMI lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 6200 0 0 {name=MNARMI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 6170 0 0 {name=dMNARMI lab=ARM}
C {lab_pin.sym} 980 6200 0 0 {name=gMNARMI lab=ARM_N}
C {lab_pin.sym} 1020 6230 0 0 {name=sMNARMI lab=VSS}
C {lab_pin.sym} 1020 6200 0 0 {name=bMNARMI lab=VSS}
T {NAND3, 0.8 um stack with PCHI_N next to the output opens the word line; DONE_N PMOS 1.2 um holds it closed after the tap} 1160 6860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6000 0 0 {name=MPWLE1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5970 0 0 {name=sMPWLE1 lab=VDD}
C {lab_pin.sym} 1180 6000 0 0 {name=gMPWLE1 lab=DONE_N}
C {lab_pin.sym} 1220 6030 0 0 {name=dMPWLE1 lab=WLE_N}
C {lab_pin.sym} 1220 6000 0 0 {name=bMPWLE1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 6000 0 0 {name=MPWLE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 5970 0 0 {name=sMPWLE2 lab=VDD}
C {lab_pin.sym} 1380 6000 0 0 {name=gMPWLE2 lab=PCHI_N}
C {lab_pin.sym} 1420 6030 0 0 {name=dMPWLE2 lab=WLE_N}
C {lab_pin.sym} 1420 6000 0 0 {name=bMPWLE2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 6000 0 0 {name=MPWLE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 5970 0 0 {name=sMPWLE3 lab=VDD}
C {lab_pin.sym} 1580 6000 0 0 {name=gMPWLE3 lab=ARM}
C {lab_pin.sym} 1620 6030 0 0 {name=dMPWLE3 lab=WLE_N}
C {lab_pin.sym} 1620 6000 0 0 {name=bMPWLE3 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 6200 0 0 {name=MNWLE1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 6170 0 0 {name=dMNWLE1 lab=WLE_N}
C {lab_pin.sym} 1180 6200 0 0 {name=gMNWLE1 lab=PCHI_N}
C {lab_pin.sym} 1220 6230 0 0 {name=sMNWLE1 lab=wle_a}
C {lab_pin.sym} 1220 6200 0 0 {name=bMNWLE1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 6400 0 0 {name=MNWLE2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 6370 0 0 {name=dMNWLE2 lab=wle_a}
C {lab_pin.sym} 1180 6400 0 0 {name=gMNWLE2 lab=DONE_N}
C {lab_pin.sym} 1220 6430 0 0 {name=sMNWLE2 lab=wle_b}
C {lab_pin.sym} 1220 6400 0 0 {name=bMNWLE2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 6600 0 0 {name=MNWLE3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 6570 0 0 {name=dMNWLE3 lab=wle_b}
C {lab_pin.sym} 1180 6600 0 0 {name=gMNWLE3 lab=ARM}
C {lab_pin.sym} 1220 6630 0 0 {name=sMNWLE3 lab=VSS}
C {lab_pin.sym} 1220 6600 0 0 {name=bMNWLE3 lab=VSS}
T {driver NOR: the tap pulls WLE down itself, so the window is the tap plus one stage; series PMOS 2.4 um for the rise into 16 fF} 1760 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 6000 0 0 {name=MPWLED1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 5970 0 0 {name=sMPWLED1 lab=VDD}
C {lab_pin.sym} 1780 6000 0 0 {name=gMPWLED1 lab=TAP}
C {lab_pin.sym} 1820 6030 0 0 {name=dMPWLED1 lab=wle_p}
C {lab_pin.sym} 1820 6000 0 0 {name=bMPWLED1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 6200 0 0 {name=MPWLED2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 6170 0 0 {name=sMPWLED2 lab=wle_p}
C {lab_pin.sym} 1780 6200 0 0 {name=gMPWLED2 lab=WLE_N}
C {lab_pin.sym} 1820 6230 0 0 {name=dMPWLED2 lab=WLE}
C {lab_pin.sym} 1820 6200 0 0 {name=bMPWLED2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 6400 0 0 {name=MNWLED1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 6370 0 0 {name=dMNWLED1 lab=WLE}
C {lab_pin.sym} 1780 6400 0 0 {name=gMNWLED1 lab=WLE_N}
C {lab_pin.sym} 1820 6430 0 0 {name=sMNWLED1 lab=VSS}
C {lab_pin.sym} 1820 6400 0 0 {name=bMNWLED1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6400 0 0 {name=MNWLED2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 6370 0 0 {name=dMNWLED2 lab=WLE}
C {lab_pin.sym} 1980 6400 0 0 {name=gMNWLED2 lab=TAP}
C {lab_pin.sym} 2020 6430 0 0 {name=sMNWLED2 lab=VSS}
C {lab_pin.sym} 2020 6400 0 0 {name=bMNWLED2 lab=VSS}
T {delay-line start: a copy of WLE, only on a read; PMOS 1 um so it rises with WLE and not ahead of it} 2360 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 6000 0 0 {name=MPDLY1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 5970 0 0 {name=sMPDLY1 lab=VDD}
C {lab_pin.sym} 2380 6000 0 0 {name=gMPDLY1 lab=SENSE_N}
C {lab_pin.sym} 2420 6030 0 0 {name=dMPDLY1 lab=dly_p}
C {lab_pin.sym} 2420 6000 0 0 {name=bMPDLY1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 6200 0 0 {name=MPDLY2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 6170 0 0 {name=sMPDLY2 lab=dly_p}
C {lab_pin.sym} 2380 6200 0 0 {name=gMPDLY2 lab=WLE_N}
C {lab_pin.sym} 2420 6230 0 0 {name=dMPDLY2 lab=DLY_IN}
C {lab_pin.sym} 2420 6200 0 0 {name=bMPDLY2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 6400 0 0 {name=MNDLY1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 6370 0 0 {name=dMNDLY1 lab=DLY_IN}
C {lab_pin.sym} 2380 6400 0 0 {name=gMNDLY1 lab=WLE_N}
C {lab_pin.sym} 2420 6430 0 0 {name=sMNDLY1 lab=VSS}
C {lab_pin.sym} 2420 6400 0 0 {name=bMNDLY1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 6400 0 0 {name=MNDLY2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 6370 0 0 {name=dMNDLY2 lab=DLY_IN}
C {lab_pin.sym} 2580 6400 0 0 {name=gMNDLY2 lab=SENSE_N}
C {lab_pin.sym} 2620 6430 0 0 {name=sMNDLY2 lab=VSS}
C {lab_pin.sym} 2620 6400 0 0 {name=bMNDLY2 lab=VSS}
T {latch power: after DONE, SMP_N high again and the word line closed; held while OLE is high} 0 7280 0 0 0.3 0.3 {}
T {set stack 1 um with WLC next to the output, the power-up edge is on the read path; hold and PMOS minimum} -40 7320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 7400 0 0 {name=MPPWR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 7370 0 0 {name=sMPPWR1 lab=VDD}
C {lab_pin.sym} -20 7400 0 0 {name=gMPPWR1 lab=SENSE}
C {lab_pin.sym} 20 7430 0 0 {name=dMPPWR1 lab=pwr_e}
C {lab_pin.sym} 20 7400 0 0 {name=bMPPWR1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 7400 0 0 {name=MPPWR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 7370 0 0 {name=sMPPWR2 lab=VDD}
C {lab_pin.sym} 180 7400 0 0 {name=gMPPWR2 lab=DONE}
C {lab_pin.sym} 220 7430 0 0 {name=dMPPWR2 lab=pwr_e}
C {lab_pin.sym} 220 7400 0 0 {name=bMPPWR2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 7400 0 0 {name=MPPWR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 7370 0 0 {name=sMPPWR3 lab=VDD}
C {lab_pin.sym} 380 7400 0 0 {name=gMPPWR3 lab=SMP_N}
C {lab_pin.sym} 420 7430 0 0 {name=dMPPWR3 lab=pwr_e}
C {lab_pin.sym} 420 7400 0 0 {name=bMPPWR3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 7400 0 0 {name=MPPWR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 7370 0 0 {name=sMPPWR4 lab=VDD}
C {lab_pin.sym} 580 7400 0 0 {name=gMPPWR4 lab=WLC}
C {lab_pin.sym} 620 7430 0 0 {name=dMPPWR4 lab=pwr_e}
C {lab_pin.sym} 620 7400 0 0 {name=bMPPWR4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 7600 0 0 {name=MPPWR5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 7570 0 0 {name=sMPPWR5 lab=pwr_e}
C {lab_pin.sym} 780 7600 0 0 {name=gMPPWR5 lab=PWR}
C {lab_pin.sym} 820 7630 0 0 {name=dMPPWR5 lab=POWER_N}
C {lab_pin.sym} 820 7600 0 0 {name=bMPPWR5 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 7600 0 0 {name=MPPWR6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 7570 0 0 {name=sMPPWR6 lab=pwr_e}
C {lab_pin.sym} 980 7600 0 0 {name=gMPPWR6 lab=OLE}
C {lab_pin.sym} 1020 7630 0 0 {name=dMPPWR6 lab=POWER_N}
C {lab_pin.sym} 1020 7600 0 0 {name=bMPPWR6 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7800 0 0 {name=MNPWR1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7770 0 0 {name=dMNPWR1 lab=POWER_N}
C {lab_pin.sym} -20 7800 0 0 {name=gMNPWR1 lab=WLC}
C {lab_pin.sym} 20 7830 0 0 {name=sMNPWR1 lab=pwr_a}
C {lab_pin.sym} 20 7800 0 0 {name=bMNPWR1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8000 0 0 {name=MNPWR2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7970 0 0 {name=dMNPWR2 lab=pwr_a}
C {lab_pin.sym} -20 8000 0 0 {name=gMNPWR2 lab=SMP_N}
C {lab_pin.sym} 20 8030 0 0 {name=sMNPWR2 lab=pwr_b}
C {lab_pin.sym} 20 8000 0 0 {name=bMNPWR2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8200 0 0 {name=MNPWR3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8170 0 0 {name=dMNPWR3 lab=pwr_b}
C {lab_pin.sym} -20 8200 0 0 {name=gMNPWR3 lab=DONE}
C {lab_pin.sym} 20 8230 0 0 {name=sMNPWR3 lab=pwr_c}
C {lab_pin.sym} 20 8200 0 0 {name=bMNPWR3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 8400 0 0 {name=MNPWR4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 8370 0 0 {name=dMNPWR4 lab=pwr_c}
C {lab_pin.sym} -20 8400 0 0 {name=gMNPWR4 lab=SENSE}
C {lab_pin.sym} 20 8430 0 0 {name=sMNPWR4 lab=VSS}
C {lab_pin.sym} 20 8400 0 0 {name=bMNPWR4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 7800 0 0 {name=MNPWR5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 7770 0 0 {name=dMNPWR5 lab=POWER_N}
C {lab_pin.sym} 180 7800 0 0 {name=gMNPWR5 lab=PWR}
C {lab_pin.sym} 220 7830 0 0 {name=sMNPWR5 lab=pwr_d}
C {lab_pin.sym} 220 7800 0 0 {name=bMNPWR5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 8000 0 0 {name=MNPWR6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 7970 0 0 {name=dMNPWR6 lab=pwr_d}
C {lab_pin.sym} 180 8000 0 0 {name=gMNPWR6 lab=OLE}
C {lab_pin.sym} 220 8030 0 0 {name=sMNPWR6 lab=VSS}
C {lab_pin.sym} 220 8000 0 0 {name=bMNPWR6 lab=VSS}
T {39 fF of footer gates and wire; PWR leads PWR_N by one stage, so the NMOS pair starts first} 1160 7860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 7400 0 0 {name=MPPWRD l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 7370 0 0 {name=sMPPWRD lab=VDD}
C {lab_pin.sym} 1180 7400 0 0 {name=gMPPWRD lab=POWER_N}
C {lab_pin.sym} 1220 7430 0 0 {name=dMPPWRD lab=PWR}
C {lab_pin.sym} 1220 7400 0 0 {name=bMPPWRD lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 7600 0 0 {name=MNPWRD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 7570 0 0 {name=dMNPWRD lab=PWR}
C {lab_pin.sym} 1180 7600 0 0 {name=gMNPWRD lab=POWER_N}
C {lab_pin.sym} 1220 7630 0 0 {name=sMNPWRD lab=VSS}
C {lab_pin.sym} 1220 7600 0 0 {name=bMNPWRD lab=VSS}
T {21 fF of header gates and wire, NMOS for the power-up edge} 1360 7900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 7400 0 0 {name=MPPWRND l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 7370 0 0 {name=sMPPWRND lab=VDD}
C {lab_pin.sym} 1380 7400 0 0 {name=gMPPWRND lab=PWR}
C {lab_pin.sym} 1420 7430 0 0 {name=dMPPWRND lab=PWR_N}
C {lab_pin.sym} 1420 7400 0 0 {name=bMPPWRND lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 7600 0 0 {name=MNPWRND l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 7570 0 0 {name=dMNPWRND lab=PWR_N}
C {lab_pin.sym} 1380 7600 0 0 {name=gMNPWRND lab=PWR}
C {lab_pin.sym} 1420 7630 0 0 {name=sMNPWRND lab=VSS}
C {lab_pin.sym} 1420 7600 0 0 {name=bMNPWRND lab=VSS}
T {output latch enable: NAND of SENSE and the PWR line, so it falls first at the fall} 0 8680 0 0 0.3 0.3 {}
T {minimum; with the 29 fF driver they set the 150 to 300 ps from PWR to OLE} -40 8720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 8800 0 0 {name=MPOLE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 8770 0 0 {name=sMPOLE1 lab=VDD}
C {lab_pin.sym} -20 8800 0 0 {name=gMPOLE1 lab=SENSE}
C {lab_pin.sym} 20 8830 0 0 {name=dMPOLE1 lab=OLE_N}
C {lab_pin.sym} 20 8800 0 0 {name=bMPOLE1 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 8800 0 0 {name=MPOLE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 8770 0 0 {name=sMPOLE2 lab=VDD}
C {lab_pin.sym} 180 8800 0 0 {name=gMPOLE2 lab=PWR}
C {lab_pin.sym} 220 8830 0 0 {name=dMPOLE2 lab=OLE_N}
C {lab_pin.sym} 220 8800 0 0 {name=bMPOLE2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 8800 0 0 {name=MNOLE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 8770 0 0 {name=dMNOLE1 lab=OLE_N}
C {lab_pin.sym} 380 8800 0 0 {name=gMNOLE1 lab=SENSE}
C {lab_pin.sym} 420 8830 0 0 {name=sMNOLE1 lab=ole_a}
C {lab_pin.sym} 420 8800 0 0 {name=bMNOLE1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 9000 0 0 {name=MNOLE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 8970 0 0 {name=dMNOLE2 lab=ole_a}
C {lab_pin.sym} 380 9000 0 0 {name=gMNOLE2 lab=PWR}
C {lab_pin.sym} 420 9030 0 0 {name=sMNOLE2 lab=VSS}
C {lab_pin.sym} 420 9000 0 0 {name=bMNOLE2 lab=VSS}
T {29 fF of output-latch gates and wire} 760 9060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 8800 0 0 {name=MPOLED l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 8770 0 0 {name=sMPOLED lab=VDD}
C {lab_pin.sym} 780 8800 0 0 {name=gMPOLED lab=OLE_N}
C {lab_pin.sym} 820 8830 0 0 {name=dMPOLED lab=OLE}
C {lab_pin.sym} 820 8800 0 0 {name=bMPOLED lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 9000 0 0 {name=MNOLED l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 8970 0 0 {name=dMNOLED lab=OLE}
C {lab_pin.sym} 780 9000 0 0 {name=gMNOLED lab=OLE_N}
C {lab_pin.sym} 820 9030 0 0 {name=sMNOLED lab=VSS}
C {lab_pin.sym} 820 9000 0 0 {name=bMNOLED lab=VSS}
