v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=EQ}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=SMP_N}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=PWR}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=PWR_N}
C {opin.sym} -600 -220 0 0 {name=p7 lab=OUT}
C {opin.sym} -600 -190 0 0 {name=p8 lab=OUTB}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPH l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header, only restores the winning node after the droop} 0 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PWR_N}
C {lab_pin.sym} 20 -300 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=MP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off at the sampled level, so its mismatch counts little} -260 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -180 0 0 {name=l5 lab=top}
C {lab_pin.sym} -220 -150 0 0 {name=l6 lab=OUTB}
C {lab_pin.sym} -180 -150 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -180 -120 0 0 {name=l8 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP1} 200 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -180 0 0 {name=l9 lab=top}
C {lab_pin.sym} 180 -150 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 220 -150 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 220 -120 0 0 {name=l12 lab=OUTB}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 50 0 0 {name=MN1 l=0.3u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {leads the decision, 0.42 um2 each sets most of the 9 mV offset sigma} -300 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 20 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} -220 50 0 0 {name=l14 lab=OUTB}
C {lab_pin.sym} -180 50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -180 80 0 0 {name=l16 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=MN2 l=0.3u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN1} 200 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 20 0 0 {name=l17 lab=OUTB}
C {lab_pin.sym} 180 50 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 220 50 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 80 0 0 {name=l20 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNF l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer, sets how fast the common mode falls and so t_res} 0 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=PWR}
C {lab_pin.sym} 20 200 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 50 0 0 {name=MNEQ l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equalizer, passes mid-supply and has the whole idle time} 500 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 20 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 480 50 0 0 {name=l26 lab=EQ}
C {lab_pin.sym} 520 50 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 520 80 0 0 {name=l28 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -150 0 0 {name=MPS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pass gate, 1.0 um gives no less offset and loads SMP_N twice as much} -560 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -180 0 0 {name=l29 lab=BL}
C {lab_pin.sym} -520 -150 0 0 {name=l30 lab=SMP_N}
C {lab_pin.sym} -480 -150 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -480 -120 0 0 {name=l32 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MPS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPS1} 800 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -180 0 0 {name=l33 lab=BLB}
C {lab_pin.sym} 780 -150 0 0 {name=l34 lab=SMP_N}
C {lab_pin.sym} 820 -150 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 820 -120 0 0 {name=l36 lab=OUTB}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 200 0 0 {name=MPT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, holds the tail at VDD through the sample so the pair draws nothing from the bitlines} -620 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -520 200 0 0 {name=l38 lab=SMP_N}
C {lab_pin.sym} -480 200 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} -480 230 0 0 {name=l40 lab=tail}
