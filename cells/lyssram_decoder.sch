v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=A0}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=A1}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=A2}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=A3}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=WLE}
C {opin.sym} -600 -250 0 0 {name=p6 lab=WL0}
C {opin.sym} -600 -220 0 0 {name=p7 lab=WL1}
C {opin.sym} -600 -190 0 0 {name=p8 lab=WL2}
C {opin.sym} -600 -160 0 0 {name=p9 lab=WL3}
C {opin.sym} -600 -130 0 0 {name=p10 lab=WL4}
C {opin.sym} -600 -100 0 0 {name=p11 lab=WL5}
C {opin.sym} -600 -70 0 0 {name=p12 lab=WL6}
C {opin.sym} -600 -40 0 0 {name=p13 lab=WL7}
C {opin.sym} -600 -10 0 0 {name=p14 lab=WL8}
C {opin.sym} -600 20 0 0 {name=p15 lab=WL9}
C {opin.sym} -600 50 0 0 {name=p16 lab=WL10}
C {opin.sym} -600 80 0 0 {name=p17 lab=WL11}
C {opin.sym} -600 110 0 0 {name=p18 lab=WL12}
C {opin.sym} -600 140 0 0 {name=p19 lab=WL13}
C {opin.sym} -600 170 0 0 {name=p20 lab=WL14}
C {opin.sym} -600 200 0 0 {name=p21 lab=WL15}
C {opin.sym} -600 230 0 0 {name=p22 lab=RWL}
C {iopin.sym} -600 260 0 0 {name=p23 lab=VDD}
C {iopin.sym} -600 290 0 0 {name=p24 lab=VSS}
T {address complements} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPINV[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic, address settles long before WLE} -40 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=A3,A2,A1,A0}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=A3_N,A2_N,A1_N,A0_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNINV[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width} -40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=A3,A2,A1,A0}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=A3_N,A2_N,A1_N,A0_N}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=VSS}
T {low predecode, A1 A0 into LOW0 to LOW3} 560 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPLOWA[3:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, wider for a fair rise into four row gates} 560 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -400 0 0 {name=l9 lab=A1_N,A1_N,A1,A1}
C {lab_pin.sym} 620 -430 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -400 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -370 0 0 {name=l12 lab=LOW_MID3,LOW_MID2,LOW_MID1,LOW_MID0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPLOWB[3:0] l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as the upper device of the pair} 560 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -200 0 0 {name=l13 lab=A0_N,A0,A0_N,A0}
C {lab_pin.sym} 620 -230 0 0 {name=l14 lab=LOW_MID3,LOW_MID2,LOW_MID1,LOW_MID0}
C {lab_pin.sym} 620 -200 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -170 0 0 {name=l16 lab=LOW3,LOW2,LOW1,LOW0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNLOWA[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, parallel pull-down} 560 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=A1_N,A1_N,A1,A1}
C {lab_pin.sym} 620 -30 0 0 {name=l18 lab=LOW3,LOW2,LOW1,LOW0}
C {lab_pin.sym} 620 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNLOWB[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum, parallel pull-down} 560 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=A0_N,A0,A0_N,A0}
C {lab_pin.sym} 620 170 0 0 {name=l22 lab=LOW3,LOW2,LOW1,LOW0}
C {lab_pin.sym} 620 200 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 230 0 0 {name=l24 lab=VSS}
T {high predecode gated by WLE, A3 A2 into HIGH0 to HIGH3} 1160 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MPHIGHE[3:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {alone closes the word line; rises about as fast as the stack of three falls} 1160 -550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -600 0 0 {name=l25 lab=WLE}
C {lab_pin.sym} 1220 -630 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1220 -600 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 -570 0 0 {name=l28 lab=HIGH_N3,HIGH_N2,HIGH_N1,HIGH_N0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPHIGHA[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, only holds unselected groups high} 1160 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -400 0 0 {name=l29 lab=A3,A3,A3_N,A3_N}
C {lab_pin.sym} 1220 -430 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1220 -400 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 -370 0 0 {name=l32 lab=HIGH_N3,HIGH_N2,HIGH_N1,HIGH_N0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPHIGHB[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, only holds unselected groups high} 1160 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -200 0 0 {name=l33 lab=A2,A2_N,A2,A2_N}
C {lab_pin.sym} 1220 -230 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 -170 0 0 {name=l36 lab=HIGH_N3,HIGH_N2,HIGH_N1,HIGH_N0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNHIGHE[3:0] l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three, WLE next to the output so its edge is fastest; 1.3 um, which keeps WLE light enough to reach VDD within the window} 1160 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l37 lab=WLE}
C {lab_pin.sym} 1220 -30 0 0 {name=l38 lab=HIGH_N3,HIGH_N2,HIGH_N1,HIGH_N0}
C {lab_pin.sym} 1220 0 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 30 0 0 {name=l40 lab=HIGH_MID3,HIGH_MID2,HIGH_MID1,HIGH_MID0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNHIGHA[3:0] l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three, same width} 1160 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 200 0 0 {name=l41 lab=A3,A3,A3_N,A3_N}
C {lab_pin.sym} 1220 170 0 0 {name=l42 lab=HIGH_MID3,HIGH_MID2,HIGH_MID1,HIGH_MID0}
C {lab_pin.sym} 1220 200 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 230 0 0 {name=l44 lab=HIGH_FOOT3,HIGH_FOOT2,HIGH_FOOT1,HIGH_FOOT0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNHIGHB[3:0] l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three, same width} 1160 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 400 0 0 {name=l45 lab=A2,A2_N,A2,A2_N}
C {lab_pin.sym} 1220 370 0 0 {name=l46 lab=HIGH_FOOT3,HIGH_FOOT2,HIGH_FOOT1,HIGH_FOOT0}
C {lab_pin.sym} 1220 400 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 430 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPHIGH[3:0] l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises one predecode line into four row gates; sized with MNHIGH so the line keeps the pulse width} 1760 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 -200 0 0 {name=l49 lab=HIGH_N3,HIGH_N2,HIGH_N1,HIGH_N0}
C {lab_pin.sym} 1820 -230 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1820 -200 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1820 -170 0 0 {name=l52 lab=HIGH3,HIGH2,HIGH1,HIGH0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNHIGH[3:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lowers the line when WLE falls} 1760 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 0 0 0 {name=l53 lab=HIGH_N3,HIGH_N2,HIGH_N1,HIGH_N0}
C {lab_pin.sym} 1820 -30 0 0 {name=l54 lab=HIGH3,HIGH2,HIGH1,HIGH0}
C {lab_pin.sym} 1820 0 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 30 0 0 {name=l56 lab=VSS}
T {row gates} 2360 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MPROWH[15:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {alone lifts ROW_N when the word line closes; as fast as the stacked pair falls} 2360 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -400 0 0 {name=l57 lab=HIGH3,HIGH3,HIGH3,HIGH3,HIGH2,HIGH2,HIGH2,HIGH2,HIGH1,HIGH1,HIGH1,HIGH1,HIGH0,HIGH0,HIGH0,HIGH0}
C {lab_pin.sym} 2420 -430 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2420 -400 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2420 -370 0 0 {name=l60 lab=ROW_N15,ROW_N14,ROW_N13,ROW_N12,ROW_N11,ROW_N10,ROW_N9,ROW_N8,ROW_N7,ROW_N6,ROW_N5,ROW_N4,ROW_N3,ROW_N2,ROW_N1,ROW_N0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPROWL[15:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum, holds ROW_N on an open line of another row} 2360 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -200 0 0 {name=l61 lab=LOW3,LOW2,LOW1,LOW0,LOW3,LOW2,LOW1,LOW0,LOW3,LOW2,LOW1,LOW0,LOW3,LOW2,LOW1,LOW0}
C {lab_pin.sym} 2420 -230 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 2420 -200 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 2420 -170 0 0 {name=l64 lab=ROW_N15,ROW_N14,ROW_N13,ROW_N12,ROW_N11,ROW_N10,ROW_N9,ROW_N8,ROW_N7,ROW_N6,ROW_N5,ROW_N4,ROW_N3,ROW_N2,ROW_N1,ROW_N0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MNROWH[15:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair into the driver gate, HIGH next to the output; wide for a sharp word-line rise} 2360 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 0 0 0 {name=l65 lab=HIGH3,HIGH3,HIGH3,HIGH3,HIGH2,HIGH2,HIGH2,HIGH2,HIGH1,HIGH1,HIGH1,HIGH1,HIGH0,HIGH0,HIGH0,HIGH0}
C {lab_pin.sym} 2420 -30 0 0 {name=l66 lab=ROW_N15,ROW_N14,ROW_N13,ROW_N12,ROW_N11,ROW_N10,ROW_N9,ROW_N8,ROW_N7,ROW_N6,ROW_N5,ROW_N4,ROW_N3,ROW_N2,ROW_N1,ROW_N0}
C {lab_pin.sym} 2420 0 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2420 30 0 0 {name=l68 lab=ROW_MID15,ROW_MID14,ROW_MID13,ROW_MID12,ROW_MID11,ROW_MID10,ROW_MID9,ROW_MID8,ROW_MID7,ROW_MID6,ROW_MID5,ROW_MID4,ROW_MID3,ROW_MID2,ROW_MID1,ROW_MID0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNROWL[15:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked pair, same width} 2360 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 200 0 0 {name=l69 lab=LOW3,LOW2,LOW1,LOW0,LOW3,LOW2,LOW1,LOW0,LOW3,LOW2,LOW1,LOW0,LOW3,LOW2,LOW1,LOW0}
C {lab_pin.sym} 2420 170 0 0 {name=l70 lab=ROW_MID15,ROW_MID14,ROW_MID13,ROW_MID12,ROW_MID11,ROW_MID10,ROW_MID9,ROW_MID8,ROW_MID7,ROW_MID6,ROW_MID5,ROW_MID4,ROW_MID3,ROW_MID2,ROW_MID1,ROW_MID0}
C {lab_pin.sym} 2420 200 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2420 230 0 0 {name=l72 lab=VSS}
T {word-line drivers} 2960 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MPDRV[15:0] l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, so the word line reaches VDD within a read pulse of 130 ps, even with the slow PMOS at fs and 105 C} 2960 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 -200 0 0 {name=l73 lab=ROW_N15,ROW_N14,ROW_N13,ROW_N12,ROW_N11,ROW_N10,ROW_N9,ROW_N8,ROW_N7,ROW_N6,ROW_N5,ROW_N4,ROW_N3,ROW_N2,ROW_N1,ROW_N0}
C {lab_pin.sym} 3020 -230 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 3020 -200 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 3020 -170 0 0 {name=l76 lab=WL15,WL14,WL13,WL12,WL11,WL10,WL9,WL8,WL7,WL6,WL5,WL4,WL3,WL2,WL1,WL0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MNDRV[15:0] l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {word line down in about 40 ps} 2960 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 0 0 0 {name=l77 lab=ROW_N15,ROW_N14,ROW_N13,ROW_N12,ROW_N11,ROW_N10,ROW_N9,ROW_N8,ROW_N7,ROW_N6,ROW_N5,ROW_N4,ROW_N3,ROW_N2,ROW_N1,ROW_N0}
C {lab_pin.sym} 3020 -30 0 0 {name=l78 lab=WL15,WL14,WL13,WL12,WL11,WL10,WL9,WL8,WL7,WL6,WL5,WL4,WL3,WL2,WL1,WL0}
C {lab_pin.sym} 3020 0 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 3020 30 0 0 {name=l80 lab=VSS}
T {replica word line: a dummy row gate on the four high predecode lines, driving a quarter of a row's load} 1160 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MPREP[3:0] l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR of the four lines; stack of four, wide enough that REPLICA_ROW_N rises just after the row gate of the selected row} 2360 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 800 0 0 {name=l201 lab=HIGH3,HIGH2,HIGH1,HIGH0}
C {lab_pin.sym} 2420 770 0 0 {name=l202 lab=VDD,REPLICA_STACK2,REPLICA_STACK1,REPLICA_STACK0}
C {lab_pin.sym} 2420 800 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 2420 830 0 0 {name=l204 lab=REPLICA_STACK2,REPLICA_STACK1,REPLICA_STACK0,REPLICA_ROW_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MNREP[3:0] l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {whichever line is selected opens the replica with its row} 2360 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 1000 0 0 {name=l205 lab=HIGH3,HIGH2,HIGH1,HIGH0}
C {lab_pin.sym} 2420 970 0 0 {name=l206 lab=REPLICA_ROW_N}
C {lab_pin.sym} 2420 1000 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 2420 1030 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MPREPDRV l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a little over a quarter of MPDRV, so RWL rises with the word line} 2960 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 1200 0 0 {name=l209 lab=REPLICA_ROW_N}
C {lab_pin.sym} 3020 1170 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 3020 1200 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} 3020 1230 0 0 {name=l212 lab=RWL}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1400 0 0 {name=MNREPDRV l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {RWL falls about 40 ps after the word line at ss_cold} 2960 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 1400 0 0 {name=l213 lab=REPLICA_ROW_N}
C {lab_pin.sym} 3020 1370 0 0 {name=l214 lab=RWL}
C {lab_pin.sym} 3020 1400 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 3020 1430 0 0 {name=l216 lab=VSS}
