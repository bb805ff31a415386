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
T {trim stage: its falling output carries the switched loads} 0 400 0 0 0.3 0.3 {}
T {NMOS 0.8 um and no fixed load, so the held window splits the latch by about 115 mV at tt; load units scaled with it} 0 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=sMPA lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=gMPA lab=IN}
C {lab_pin.sym} 20 530 0 0 {name=dMPA lab=SLOW}
C {lab_pin.sym} 20 500 0 0 {name=bMPA lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=dMNA lab=SLOW}
C {lab_pin.sym} -20 700 0 0 {name=gMNA lab=IN}
C {lab_pin.sym} 20 730 0 0 {name=sMNA lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=bMNA lab=VSS}
T {PMOS switches pass the high part of the swing, where the delay is set} 600 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPS0 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=sMPS0 lab=SLOW}
C {lab_pin.sym} 580 500 0 0 {name=gMPS0 lab=TRIM0_N}
C {lab_pin.sym} 620 530 0 0 {name=dMPS0 lab=LOAD0}
C {lab_pin.sym} 620 500 0 0 {name=bMPS0 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MCL0 l=0.5u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=dMCL0 lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=gMCL0 lab=LOAD0}
C {lab_pin.sym} 620 730 0 0 {name=sMCL0 lab=VSS}
C {lab_pin.sym} 620 700 0 0 {name=bMCL0 lab=VSS}
T {twice the switch for two units; the units are 1.14 um wide, so the smallest step is above 10 ps at ff_hot} 900 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MPS1 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=sMPS1 lab=SLOW}
C {lab_pin.sym} 880 500 0 0 {name=gMPS1 lab=TRIM1_N}
C {lab_pin.sym} 920 530 0 0 {name=dMPS1 lab=LOAD1}
C {lab_pin.sym} 920 500 0 0 {name=bMPS1 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MCL1A l=0.5u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=dMCL1A lab=VSS}
C {lab_pin.sym} 880 700 0 0 {name=gMCL1A lab=LOAD1}
C {lab_pin.sym} 920 730 0 0 {name=sMCL1A lab=VSS}
C {lab_pin.sym} 920 700 0 0 {name=bMCL1A lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=MCL1B l=0.5u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 0 {name=dMCL1B lab=VSS}
C {lab_pin.sym} 1080 700 0 0 {name=gMCL1B lab=LOAD1}
C {lab_pin.sym} 1120 730 0 0 {name=sMCL1B lab=VSS}
C {lab_pin.sym} 1120 700 0 0 {name=bMCL1B lab=VSS}
T {output inverter} 1400 400 0 0 0.3 0.3 {}
T {drives the sample-done set stack and the WLE driver, about 8 fF; PMOS wide because its rise ends the window} 1400 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPO l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=sMPO lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=gMPO lab=SLOW}
C {lab_pin.sym} 1420 530 0 0 {name=dMPO lab=OUT}
C {lab_pin.sym} 1420 500 0 0 {name=bMPO lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MNO l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 0 {name=dMNO lab=OUT}
C {lab_pin.sym} 1380 700 0 0 {name=gMNO lab=SLOW}
C {lab_pin.sym} 1420 730 0 0 {name=sMNO lab=VSS}
C {lab_pin.sym} 1420 700 0 0 {name=bMNO lab=VSS}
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
