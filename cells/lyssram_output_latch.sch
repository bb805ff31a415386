v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=OUT}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=OUTB}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=OLE}
C {opin.sym} -600 -310 0 0 {name=p4 lab=Q}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=MNSE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {OLE gates the set path, so no current flows while OUT rests at mid-supply} -360 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -130 0 0 {name=l1 lab=state_n}
C {lab_pin.sym} -320 -100 0 0 {name=l2 lab=OLE}
C {lab_pin.sym} -280 -100 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -280 -70 0 0 {name=l4 lab=set}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 50 0 0 {name=MNSD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small load on OUT, beats the keeper at ss} -360 110 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 20 0 0 {name=l5 lab=set}
C {lab_pin.sym} -320 50 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} -280 50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -280 80 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNRE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNSE} 0 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=state}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=OLE}
C {lab_pin.sym} 20 -100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -70 0 0 {name=l12 lab=reset}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MNRD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNSD, so OUT and OUTB carry equal loads} 0 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 20 0 0 {name=l13 lab=reset}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=OUTB}
C {lab_pin.sym} 20 50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MPK1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, weak enough for the set path, fast enough to drive Q low} 300 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -180 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l18 lab=state}
C {lab_pin.sym} 320 -150 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 -120 0 0 {name=l20 lab=state_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MNK1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, holds the low side} 300 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 20 0 0 {name=l21 lab=state_n}
C {lab_pin.sym} 280 50 0 0 {name=l22 lab=state}
C {lab_pin.sym} 320 50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 80 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MPK2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPK1} 600 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -180 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l26 lab=state_n}
C {lab_pin.sym} 620 -150 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -120 0 0 {name=l28 lab=state}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MNK2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNK1} 600 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 20 0 0 {name=l29 lab=state}
C {lab_pin.sym} 580 50 0 0 {name=l30 lab=state_n}
C {lab_pin.sym} 620 50 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 80 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MPQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Q driver, one flop D input and 5 fF inside the access budget} 900 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -180 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l34 lab=state_n}
C {lab_pin.sym} 920 -150 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 920 -120 0 0 {name=l36 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MNQ l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the PMOS width for an even edge} 900 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 20 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 880 50 0 0 {name=l38 lab=state_n}
C {lab_pin.sym} 920 50 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 920 80 0 0 {name=l40 lab=VSS}
