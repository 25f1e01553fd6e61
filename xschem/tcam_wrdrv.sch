v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline write driver} 0 -220 0 0 0.5 0.5 {}
C {iopin.sym} 40 -120 0 0 {name=p1 lab=D1}
C {iopin.sym} 150 -120 0 0 {name=p2 lab=D2}
C {iopin.sym} 260 -120 0 0 {name=p3 lab=WE}
C {iopin.sym} 370 -120 0 0 {name=p4 lab=BL1}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=BL1B}
C {iopin.sym} 590 -120 0 0 {name=p6 lab=BL2}
C {iopin.sym} 700 -120 0 0 {name=p7 lab=BL2B}
C {iopin.sym} 810 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} 920 -120 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MWN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=WEB}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=WE}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=VSS}
T {Enable of the four tri-state outputs} 190 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=MWP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 980 40 0 0 {name=l6 lab=WE}
C {lab_pin.sym} 1020 70 0 1 {name=l7 lab=WEB}
C {lab_pin.sym} 1020 40 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MX1A w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l9 lab=X1}
C {lab_pin.sym} 80 240 0 0 {name=l10 lab=D1}
C {lab_pin.sym} 120 270 0 1 {name=l11 lab=S1}
C {lab_pin.sym} 120 240 0 1 {name=l12 lab=VSS}
T {X1 is D1 inverted while WE is high. The WE device keeps the stack off otherwise, so D1 may float} 190 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MX1B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l13 lab=S1}
C {lab_pin.sym} 980 240 0 0 {name=l14 lab=WE}
C {lab_pin.sym} 1020 270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1020 240 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=MX1C w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 80 440 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 120 470 0 1 {name=l19 lab=X1}
C {lab_pin.sym} 120 440 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 440 0 0 {name=MX1D w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 440 0 0 {name=l22 lab=WE}
C {lab_pin.sym} 1020 470 0 1 {name=l23 lab=X1}
C {lab_pin.sym} 1020 440 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 640 0 0 {name=MY1A w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l25 lab=Y1}
C {lab_pin.sym} 80 640 0 0 {name=l26 lab=X1}
C {lab_pin.sym} 120 670 0 1 {name=l27 lab=R1}
C {lab_pin.sym} 120 640 0 1 {name=l28 lab=VSS}
T {Y1 is D1 while WE is high} 190 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=MY1B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l29 lab=R1}
C {lab_pin.sym} 980 640 0 0 {name=l30 lab=WE}
C {lab_pin.sym} 1020 670 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 640 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 840 0 0 {name=MY1C w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 80 840 0 0 {name=l34 lab=X1}
C {lab_pin.sym} 120 870 0 1 {name=l35 lab=Y1}
C {lab_pin.sym} 120 840 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=MY1D w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 980 840 0 0 {name=l38 lab=WE}
C {lab_pin.sym} 1020 870 0 1 {name=l39 lab=Y1}
C {lab_pin.sym} 1020 840 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1040 0 0 {name=MO1A1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l41 lab=BL1}
C {lab_pin.sym} 80 1040 0 0 {name=l42 lab=X1}
C {lab_pin.sym} 120 1070 0 1 {name=l43 lab=T1A}
C {lab_pin.sym} 120 1040 0 1 {name=l44 lab=VSS}
T {Each cell side is written by its low bitline. Two 0.5u devices in series pull it below the cell's trip point against the 0.15u pull-up through the 0.3u access device at ss} 190 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1040 0 0 {name=MO1A2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l45 lab=T1A}
C {lab_pin.sym} 980 1040 0 0 {name=l46 lab=WE}
C {lab_pin.sym} 1020 1070 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 1040 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1240 0 0 {name=MO1A3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1210 0 1 {name=l49 lab=U1A}
C {lab_pin.sym} 80 1240 0 0 {name=l50 lab=X1}
C {lab_pin.sym} 120 1270 0 1 {name=l51 lab=BL1}
C {lab_pin.sym} 120 1240 0 1 {name=l52 lab=VDD}
T {Pulls the high bitline up in P0, before WL rises. The line floats once WE falls} 190 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1240 0 0 {name=MO1A4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1210 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 980 1240 0 0 {name=l54 lab=WEB}
C {lab_pin.sym} 1020 1270 0 1 {name=l55 lab=U1A}
C {lab_pin.sym} 1020 1240 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1440 0 0 {name=MO1B1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1410 0 1 {name=l57 lab=BL1B}
C {lab_pin.sym} 80 1440 0 0 {name=l58 lab=Y1}
C {lab_pin.sym} 120 1470 0 1 {name=l59 lab=T1B}
C {lab_pin.sym} 120 1440 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1440 0 0 {name=MO1B2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l61 lab=T1B}
C {lab_pin.sym} 980 1440 0 0 {name=l62 lab=WE}
C {lab_pin.sym} 1020 1470 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 1440 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1640 0 0 {name=MO1B3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1610 0 1 {name=l65 lab=U1B}
C {lab_pin.sym} 80 1640 0 0 {name=l66 lab=Y1}
C {lab_pin.sym} 120 1670 0 1 {name=l67 lab=BL1B}
C {lab_pin.sym} 120 1640 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1640 0 0 {name=MO1B4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1610 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 980 1640 0 0 {name=l70 lab=WEB}
C {lab_pin.sym} 1020 1670 0 1 {name=l71 lab=U1B}
C {lab_pin.sym} 1020 1640 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1840 0 0 {name=MX2A w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1810 0 1 {name=l73 lab=X2}
C {lab_pin.sym} 80 1840 0 0 {name=l74 lab=D2}
C {lab_pin.sym} 120 1870 0 1 {name=l75 lab=S2}
C {lab_pin.sym} 120 1840 0 1 {name=l76 lab=VSS}
T {As MX1A} 190 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1840 0 0 {name=MX2B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1810 0 1 {name=l77 lab=S2}
C {lab_pin.sym} 980 1840 0 0 {name=l78 lab=WE}
C {lab_pin.sym} 1020 1870 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 1840 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2040 0 0 {name=MX2C w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2010 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 80 2040 0 0 {name=l82 lab=D2}
C {lab_pin.sym} 120 2070 0 1 {name=l83 lab=X2}
C {lab_pin.sym} 120 2040 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2040 0 0 {name=MX2D w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2010 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 980 2040 0 0 {name=l86 lab=WE}
C {lab_pin.sym} 1020 2070 0 1 {name=l87 lab=X2}
C {lab_pin.sym} 1020 2040 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2240 0 0 {name=MY2A w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2210 0 1 {name=l89 lab=Y2}
C {lab_pin.sym} 80 2240 0 0 {name=l90 lab=X2}
C {lab_pin.sym} 120 2270 0 1 {name=l91 lab=R2}
C {lab_pin.sym} 120 2240 0 1 {name=l92 lab=VSS}
T {Y2 is D2 while WE is high} 190 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2240 0 0 {name=MY2B w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2210 0 1 {name=l93 lab=R2}
C {lab_pin.sym} 980 2240 0 0 {name=l94 lab=WE}
C {lab_pin.sym} 1020 2270 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 2240 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2440 0 0 {name=MY2C w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2410 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 80 2440 0 0 {name=l98 lab=X2}
C {lab_pin.sym} 120 2470 0 1 {name=l99 lab=Y2}
C {lab_pin.sym} 120 2440 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2440 0 0 {name=MY2D w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2410 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 980 2440 0 0 {name=l102 lab=WE}
C {lab_pin.sym} 1020 2470 0 1 {name=l103 lab=Y2}
C {lab_pin.sym} 1020 2440 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2640 0 0 {name=MO2A1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2610 0 1 {name=l105 lab=BL2}
C {lab_pin.sym} 80 2640 0 0 {name=l106 lab=X2}
C {lab_pin.sym} 120 2670 0 1 {name=l107 lab=T2A}
C {lab_pin.sym} 120 2640 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2640 0 0 {name=MO2A2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2610 0 1 {name=l109 lab=T2A}
C {lab_pin.sym} 980 2640 0 0 {name=l110 lab=WE}
C {lab_pin.sym} 1020 2670 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 2640 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2840 0 0 {name=MO2A3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2810 0 1 {name=l113 lab=U2A}
C {lab_pin.sym} 80 2840 0 0 {name=l114 lab=X2}
C {lab_pin.sym} 120 2870 0 1 {name=l115 lab=BL2}
C {lab_pin.sym} 120 2840 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2840 0 0 {name=MO2A4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2810 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 980 2840 0 0 {name=l118 lab=WEB}
C {lab_pin.sym} 1020 2870 0 1 {name=l119 lab=U2A}
C {lab_pin.sym} 1020 2840 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3040 0 0 {name=MO2B1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3010 0 1 {name=l121 lab=BL2B}
C {lab_pin.sym} 80 3040 0 0 {name=l122 lab=Y2}
C {lab_pin.sym} 120 3070 0 1 {name=l123 lab=T2B}
C {lab_pin.sym} 120 3040 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3040 0 0 {name=MO2B2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3010 0 1 {name=l125 lab=T2B}
C {lab_pin.sym} 980 3040 0 0 {name=l126 lab=WE}
C {lab_pin.sym} 1020 3070 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1020 3040 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3240 0 0 {name=MO2B3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3210 0 1 {name=l129 lab=U2B}
C {lab_pin.sym} 80 3240 0 0 {name=l130 lab=Y2}
C {lab_pin.sym} 120 3270 0 1 {name=l131 lab=BL2B}
C {lab_pin.sym} 120 3240 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3240 0 0 {name=MO2B4 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3210 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 980 3240 0 0 {name=l134 lab=WEB}
C {lab_pin.sym} 1020 3270 0 1 {name=l135 lab=U2B}
C {lab_pin.sym} 1020 3240 0 1 {name=l136 lab=VDD}
