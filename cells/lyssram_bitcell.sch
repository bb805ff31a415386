v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=MPL l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum width, 0.3 um long, so the long access device still writes the cell} -100 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 -60 0 0 {name=l1 lab=QB}
C {lab_pin.sym} -80 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -80 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -80 -30 0 0 {name=l4 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=MNL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong against the long access device, for read SNM} -100 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -120 60 0 0 {name=l5 lab=QB}
C {lab_pin.sym} -80 30 0 0 {name=l6 lab=Q}
C {lab_pin.sym} -80 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -80 90 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPR l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 220 -90 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 220 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -30 0 0 {name=l12 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 220 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=MAL l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width, 0.65 um long: about 27 uA read current at tt, so a full-height word line over the shortest window splits the bitlines by about 100 mV} -400 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 60 0 0 {name=l17 lab=WL}
C {lab_pin.sym} -380 30 0 0 {name=l18 lab=BL}
C {lab_pin.sym} -380 60 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -380 90 0 0 {name=l20 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MAR l=0.65u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 520 30 0 0 {name=l22 lab=BLB}
C {lab_pin.sym} 520 60 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 90 0 0 {name=l24 lab=QB}
