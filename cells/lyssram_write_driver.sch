v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=BL}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=BLB}
C {ipin.sym} -500 -240 0 0 {name=p3 lab=D}
C {ipin.sym} -500 -210 0 0 {name=p4 lab=WRI}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -60 0 0 {name=MPDB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {data inverter, minimum} -400 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -420 -60 0 0 {name=l1 lab=D}
C {lab_pin.sym} -380 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -380 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -30 0 0 {name=l4 lab=DATA_N}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 60 0 0 {name=MNDB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 60 0 0 {name=l5 lab=D}
C {lab_pin.sym} -380 30 0 0 {name=l6 lab=DATA_N}
C {lab_pin.sym} -380 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 90 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -60 0 0 {name=MPWI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, minimum} -200 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -60 0 0 {name=l9 lab=WRI}
C {lab_pin.sym} -180 -90 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -180 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -180 -30 0 0 {name=l12 lab=WRI_N}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=MNWI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 60 0 0 {name=l13 lab=WRI}
C {lab_pin.sym} -180 30 0 0 {name=l14 lab=WRI_N}
C {lab_pin.sym} -180 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -180 90 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNBL l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack pulls 20 fF to ground in about 0.1 ns} 100 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 0 0 0 {name=l17 lab=WRI}
C {lab_pin.sym} 120 -30 0 0 {name=l18 lab=BL}
C {lab_pin.sym} 120 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 120 30 0 0 {name=l20 lab=PULL_BL}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MNBLD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 120 0 0 {name=l21 lab=DATA_N}
C {lab_pin.sym} 120 90 0 0 {name=l22 lab=PULL_BL}
C {lab_pin.sym} 120 120 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 120 150 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNBLB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of the BL stack} 400 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 0 0 0 {name=l25 lab=WRI}
C {lab_pin.sym} 420 -30 0 0 {name=l26 lab=BLB}
C {lab_pin.sym} 420 0 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l28 lab=PULL_BLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MNBLBD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l29 lab=D}
C {lab_pin.sym} 420 90 0 0 {name=l30 lab=PULL_BLB}
C {lab_pin.sym} 420 120 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPHD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header, cross pair idle outside writes} 700 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -200 0 0 {name=l33 lab=WRI_N}
C {lab_pin.sym} 720 -230 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 720 -200 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 720 -170 0 0 {name=l36 lab=PULL_UP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPXBL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cross pair holds the high bitline at VDD} 700 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 0 0 0 {name=l37 lab=BLB}
C {lab_pin.sym} 720 -30 0 0 {name=l38 lab=PULL_UP}
C {lab_pin.sym} 720 0 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l40 lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPXBLB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l41 lab=BL}
C {lab_pin.sym} 1020 -30 0 0 {name=l42 lab=PULL_UP}
C {lab_pin.sym} 1020 0 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l44 lab=BLB}
