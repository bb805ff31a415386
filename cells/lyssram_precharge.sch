v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=PCHI_N}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MPBL l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores 20 fF by 0.3 V within the low phase} -100 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 0 0 0 {name=l1 lab=PCHI_N}
C {lab_pin.sym} -80 -30 0 0 {name=l2 lab=BL}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -80 30 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MPBLB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 0 0 0 {name=l5 lab=PCHI_N}
C {lab_pin.sym} 170 -30 0 0 {name=l6 lab=BLB}
C {lab_pin.sym} 170 0 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 170 30 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equalizer, evens out what the two restores leave} 400 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=PCHI_N}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=BL}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=BLB}
