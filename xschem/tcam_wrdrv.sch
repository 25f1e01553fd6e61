v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline write driver} 0 -220 0 0 0.5 0.5 {}
C {iopin.sym} 40 -120 0 0 {name=p1 lab=D}
C {iopin.sym} 150 -120 0 0 {name=p2 lab=C}
C {iopin.sym} 260 -120 0 0 {name=p3 lab=WE}
C {iopin.sym} 370 -120 0 0 {name=p4 lab=BL1}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=BL1B}
C {iopin.sym} 590 -120 0 0 {name=p6 lab=BL2}
C {iopin.sym} 700 -120 0 0 {name=p7 lab=BL2B}
C {iopin.sym} 810 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} 920 -120 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MDN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=DB}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=D}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=VSS}
T {Data inverter, minimum size} 190 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=MDP w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l5 lab=DB}
C {lab_pin.sym} 980 40 0 0 {name=l6 lab=D}
C {lab_pin.sym} 1020 10 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 1020 40 0 1 {name=l8 lab=VDD}
T {L 0.3 cuts leakage, which costs little because the bitlines have all of P0 to settle} 1090 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MX1A w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l9 lab=X1}
C {lab_pin.sym} 80 240 0 0 {name=l10 lab=C}
C {lab_pin.sym} 120 270 0 1 {name=l11 lab=S1}
C {lab_pin.sym} 120 240 0 1 {name=l12 lab=VSS}
T {Pulls X1 (not d1) low. At 0.3u it leaks no more than at 0.15u} 190 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MX1B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l13 lab=S1}
C {lab_pin.sym} 980 240 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 1020 270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1020 240 0 1 {name=l16 lab=VSS}
T {Stack with MX1A} 1090 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=MX1C w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l17 lab=X1}
C {lab_pin.sym} 80 440 0 0 {name=l18 lab=C}
C {lab_pin.sym} 120 410 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 120 440 0 1 {name=l20 lab=VDD}
T {L 0.3 cuts leakage, which costs little because the bitlines have all of P0 to settle} 190 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 440 0 0 {name=MX1D w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l21 lab=X1}
C {lab_pin.sym} 980 440 0 0 {name=l22 lab=DB}
C {lab_pin.sym} 1020 410 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1020 440 0 1 {name=l24 lab=VDD}
T {L 0.3 cuts leakage, which costs little because the bitlines have all of P0 to settle} 1090 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MX2A w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l25 lab=X2}
C {lab_pin.sym} 80 640 0 0 {name=l26 lab=C}
C {lab_pin.sym} 120 670 0 1 {name=l27 lab=S2}
C {lab_pin.sym} 120 640 0 1 {name=l28 lab=VSS}
T {Pulls X2 (not d2) low. At 0.3u it leaks no more than at 0.15u} 190 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=MX2B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l29 lab=S2}
C {lab_pin.sym} 980 640 0 0 {name=l30 lab=D}
C {lab_pin.sym} 1020 670 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 640 0 1 {name=l32 lab=VSS}
T {Stack with MX2A} 1090 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 840 0 0 {name=MX2C w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l33 lab=X2}
C {lab_pin.sym} 80 840 0 0 {name=l34 lab=C}
C {lab_pin.sym} 120 810 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 120 840 0 1 {name=l36 lab=VDD}
T {L 0.3 cuts leakage, which costs little because the bitlines have all of P0 to settle} 190 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=MX2D w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l37 lab=X2}
C {lab_pin.sym} 980 840 0 0 {name=l38 lab=D}
C {lab_pin.sym} 1020 810 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1020 840 0 1 {name=l40 lab=VDD}
T {L 0.3 cuts leakage, which costs little because the bitlines have all of P0 to settle} 1090 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1040 0 0 {name=MD1N w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l41 lab=D1}
C {lab_pin.sym} 80 1040 0 0 {name=l42 lab=X1}
C {lab_pin.sym} 120 1070 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 120 1040 0 1 {name=l44 lab=VSS}
T {d1 inverter, minimum size} 190 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1040 0 0 {name=MD1P w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l45 lab=D1}
C {lab_pin.sym} 980 1040 0 0 {name=l46 lab=X1}
C {lab_pin.sym} 1020 1010 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 1040 0 1 {name=l48 lab=VDD}
T {L 0.3 cuts leakage, which costs little because the bitlines have all of P0 to settle} 1090 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1240 0 0 {name=MD2N w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1210 0 1 {name=l49 lab=D2}
C {lab_pin.sym} 80 1240 0 0 {name=l50 lab=X2}
C {lab_pin.sym} 120 1270 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 120 1240 0 1 {name=l52 lab=VSS}
T {d2 inverter, minimum size} 190 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1240 0 0 {name=MD2P w=0.15u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1270 0 1 {name=l53 lab=D2}
C {lab_pin.sym} 980 1240 0 0 {name=l54 lab=X2}
C {lab_pin.sym} 1020 1210 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1020 1240 0 1 {name=l56 lab=VDD}
T {L 0.3 cuts leakage, which costs little because the bitlines have all of P0 to settle} 1090 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1440 0 0 {name=MA1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1410 0 1 {name=l57 lab=BL1}
C {lab_pin.sym} 80 1440 0 0 {name=l58 lab=X1}
C {lab_pin.sym} 120 1470 0 1 {name=l59 lab=T1}
C {lab_pin.sym} 120 1440 0 1 {name=l60 lab=VSS}
T {Holds BL1 near 0 V against the cell pull-up through the access device} 190 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=MA2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l61 lab=T1}
C {lab_pin.sym} 980 1440 0 0 {name=l62 lab=WE}
C {lab_pin.sym} 1020 1470 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 1440 0 1 {name=l64 lab=VSS}
T {WE device at the rail, off in idle so the stack leaks little} 1090 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1640 0 0 {name=MA3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1670 0 1 {name=l65 lab=BL1}
C {lab_pin.sym} 80 1640 0 0 {name=l66 lab=X1}
C {lab_pin.sym} 120 1610 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 120 1640 0 1 {name=l68 lab=VDD}
T {Drives BL1 high during a write} 190 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1640 0 0 {name=MA4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l69 lab=BL1}
C {lab_pin.sym} 980 1640 0 0 {name=l70 lab=WE}
C {lab_pin.sym} 1020 1610 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1020 1640 0 1 {name=l72 lab=VDD}
T {Holds BL1 high in idle} 1090 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1840 0 0 {name=MB1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1810 0 1 {name=l73 lab=BL1B}
C {lab_pin.sym} 80 1840 0 0 {name=l74 lab=D1}
C {lab_pin.sym} 120 1870 0 1 {name=l75 lab=T2}
C {lab_pin.sym} 120 1840 0 1 {name=l76 lab=VSS}
T {Holds BL1B near 0 V against the cell pull-up through the access device} 190 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1840 0 0 {name=MB2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1810 0 1 {name=l77 lab=T2}
C {lab_pin.sym} 980 1840 0 0 {name=l78 lab=WE}
C {lab_pin.sym} 1020 1870 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 1840 0 1 {name=l80 lab=VSS}
T {WE device at the rail, off in idle so the stack leaks little} 1090 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2040 0 0 {name=MB3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2070 0 1 {name=l81 lab=BL1B}
C {lab_pin.sym} 80 2040 0 0 {name=l82 lab=D1}
C {lab_pin.sym} 120 2010 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 120 2040 0 1 {name=l84 lab=VDD}
T {Drives BL1B high during a write} 190 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2040 0 0 {name=MB4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l85 lab=BL1B}
C {lab_pin.sym} 980 2040 0 0 {name=l86 lab=WE}
C {lab_pin.sym} 1020 2010 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1020 2040 0 1 {name=l88 lab=VDD}
T {Holds BL1B high in idle} 1090 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2240 0 0 {name=MC1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2210 0 1 {name=l89 lab=BL2}
C {lab_pin.sym} 80 2240 0 0 {name=l90 lab=X2}
C {lab_pin.sym} 120 2270 0 1 {name=l91 lab=T3}
C {lab_pin.sym} 120 2240 0 1 {name=l92 lab=VSS}
T {Holds BL2 near 0 V against the cell pull-up through the access device} 190 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2240 0 0 {name=MC2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2210 0 1 {name=l93 lab=T3}
C {lab_pin.sym} 980 2240 0 0 {name=l94 lab=WE}
C {lab_pin.sym} 1020 2270 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 2240 0 1 {name=l96 lab=VSS}
T {WE device at the rail, off in idle so the stack leaks little} 1090 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2440 0 0 {name=MC3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2470 0 1 {name=l97 lab=BL2}
C {lab_pin.sym} 80 2440 0 0 {name=l98 lab=X2}
C {lab_pin.sym} 120 2410 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 120 2440 0 1 {name=l100 lab=VDD}
T {Drives BL2 high during a write} 190 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2440 0 0 {name=MC4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2470 0 1 {name=l101 lab=BL2}
C {lab_pin.sym} 980 2440 0 0 {name=l102 lab=WE}
C {lab_pin.sym} 1020 2410 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1020 2440 0 1 {name=l104 lab=VDD}
T {Holds BL2 high in idle} 1090 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2640 0 0 {name=ME1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2610 0 1 {name=l105 lab=BL2B}
C {lab_pin.sym} 80 2640 0 0 {name=l106 lab=D2}
C {lab_pin.sym} 120 2670 0 1 {name=l107 lab=T4}
C {lab_pin.sym} 120 2640 0 1 {name=l108 lab=VSS}
T {Holds BL2B near 0 V against the cell pull-up through the access device} 190 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2640 0 0 {name=ME2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2610 0 1 {name=l109 lab=T4}
C {lab_pin.sym} 980 2640 0 0 {name=l110 lab=WE}
C {lab_pin.sym} 1020 2670 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 2640 0 1 {name=l112 lab=VSS}
T {WE device at the rail, off in idle so the stack leaks little} 1090 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2840 0 0 {name=ME3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2870 0 1 {name=l113 lab=BL2B}
C {lab_pin.sym} 80 2840 0 0 {name=l114 lab=D2}
C {lab_pin.sym} 120 2810 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 120 2840 0 1 {name=l116 lab=VDD}
T {Drives BL2B high during a write} 190 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2840 0 0 {name=ME4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2870 0 1 {name=l117 lab=BL2B}
C {lab_pin.sym} 980 2840 0 0 {name=l118 lab=WE}
C {lab_pin.sym} 1020 2810 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1020 2840 0 1 {name=l120 lab=VDD}
T {Holds BL2B high in idle} 1090 2820 0 0 0.2 0.2 {}
