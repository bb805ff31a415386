v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=OUT}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=OUTB}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=PWR_N}
C {opin.sym} -600 -310 0 0 {name=p4 lab=Q}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPDS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source on OUT, not VDD, so set rises only once OUT is a threshold above OUTB, whatever the common mode} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=OUTB}
C {lab_pin.sym} 320 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l12 lab=set}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNDS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum} 540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=set}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=OUTB}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 300 0 0 {name=MPDR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPDS} -360 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 270 0 0 {name=l17 lab=OUTB}
C {lab_pin.sym} -320 300 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} -280 300 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -280 330 0 0 {name=l20 lab=reset}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNDR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNDS} -60 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=reset}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 20 300 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNS l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets the latch; MPC1 cuts its keeper, so nothing fights it} 240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l25 lab=state_n}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=set}
C {lab_pin.sym} 320 300 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 330 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNR l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNS} 540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=state}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=reset}
C {lab_pin.sym} 620 300 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 330 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 600 0 0 {name=MPK1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3 um long, so that the keeper pair keeps the drawn gate positions} -360 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 570 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -320 600 0 0 {name=l34 lab=state}
C {lab_pin.sym} -280 600 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -280 630 0 0 {name=l36 lab=hold_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPC1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, opens the keeper while set is high} -60 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=hold_n}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=set}
C {lab_pin.sym} 20 600 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l40 lab=state_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum keeper} 240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l41 lab=state_n}
C {lab_pin.sym} 280 600 0 0 {name=l42 lab=state}
C {lab_pin.sym} 320 600 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 320 630 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPK2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPK1} 540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=state_n}
C {lab_pin.sym} 620 600 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=l48 lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 900 0 0 {name=MPC2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPC1} -360 840 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 870 0 0 {name=l49 lab=hold}
C {lab_pin.sym} -320 900 0 0 {name=l50 lab=reset}
C {lab_pin.sym} -280 900 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -280 930 0 0 {name=l52 lab=state}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNK1} -60 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l53 lab=state}
C {lab_pin.sym} -20 900 0 0 {name=l54 lab=state_n}
C {lab_pin.sym} 20 900 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 930 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MPQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Q driver, one flop D input and 5 fF inside the access budget} 240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 280 900 0 0 {name=l58 lab=state_n}
C {lab_pin.sym} 320 900 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 320 930 0 0 {name=l60 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNQ l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width for an even edge} 540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 580 900 0 0 {name=l62 lab=state_n}
C {lab_pin.sym} 620 900 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 930 0 0 {name=l64 lab=VSS}
