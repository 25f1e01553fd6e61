v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TCAM cell, 16T NOR type} -400 -300 0 0 0.5 0.5 {}
T {Stored 0 sets d1, stored 1 sets d2, X leaves both low.} -400 -240 0 0 0.25 0.25 {}
T {SL high with d1 high, or SLB high with d2 high, pulls ML down.} -400 -210 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=ML}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=SL}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=SLB}
C {iopin.sym} -300 20 0 0 {name=p4 lab=BL1}
C {iopin.sym} -300 60 0 0 {name=p5 lab=BL1B}
C {iopin.sym} -300 100 0 0 {name=p6 lab=BL2}
C {iopin.sym} -300 140 0 0 {name=p7 lab=BL2B}
C {iopin.sym} -300 180 0 0 {name=p8 lab=WL}
C {iopin.sym} -300 220 0 0 {name=p9 lab=VDDC}
C {iopin.sym} -300 260 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPU1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 1 {name=l1 lab=d1}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=d1b}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=VDDC}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDDC}
T {minimum pull-up, so that a write flips the cell easily} 210 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MPD1 w=0.20u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l5 lab=d1}
C {lab_pin.sym} 880 -100 0 0 {name=l6 lab=d1b}
C {lab_pin.sym} 920 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 920 -100 0 1 {name=l8 lab=VSS}
T {pull-down holds the cell, never read} 1010 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MA1 w=0.30u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l9 lab=BL1}
C {lab_pin.sym} 1680 -100 0 0 {name=l10 lab=WL}
C {lab_pin.sym} 1720 -70 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 1720 -100 0 1 {name=l12 lab=VSS}
T {access stronger than the pull-up for writing} 1810 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=MPU1B w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l13 lab=d1b}
C {lab_pin.sym} 80 120 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 120 90 0 1 {name=l15 lab=VDDC}
C {lab_pin.sym} 120 120 0 1 {name=l16 lab=VDDC}
T {minimum pull-up, so that a write flips the cell easily} 210 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MPD1B w=0.20u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l17 lab=d1b}
C {lab_pin.sym} 880 120 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 920 150 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 120 0 1 {name=l20 lab=VSS}
T {pull-down holds the cell, never read} 1010 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=MA1B w=0.30u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 90 0 1 {name=l21 lab=BL1B}
C {lab_pin.sym} 1680 120 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 1720 150 0 1 {name=l23 lab=d1b}
C {lab_pin.sym} 1720 120 0 1 {name=l24 lab=VSS}
T {access stronger than the pull-up for writing} 1810 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 340 0 0 {name=MPU2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l25 lab=d2}
C {lab_pin.sym} 80 340 0 0 {name=l26 lab=d2b}
C {lab_pin.sym} 120 310 0 1 {name=l27 lab=VDDC}
C {lab_pin.sym} 120 340 0 1 {name=l28 lab=VDDC}
T {as the first half} 210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=MPD2 w=0.20u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l29 lab=d2}
C {lab_pin.sym} 880 340 0 0 {name=l30 lab=d2b}
C {lab_pin.sym} 920 370 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 340 0 1 {name=l32 lab=VSS}
T {as the first half} 1010 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 340 0 0 {name=MA2 w=0.30u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 310 0 1 {name=l33 lab=BL2}
C {lab_pin.sym} 1680 340 0 0 {name=l34 lab=WL}
C {lab_pin.sym} 1720 370 0 1 {name=l35 lab=d2}
C {lab_pin.sym} 1720 340 0 1 {name=l36 lab=VSS}
T {as the first half} 1810 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 560 0 0 {name=MPU2B w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 590 0 1 {name=l37 lab=d2b}
C {lab_pin.sym} 80 560 0 0 {name=l38 lab=d2}
C {lab_pin.sym} 120 530 0 1 {name=l39 lab=VDDC}
C {lab_pin.sym} 120 560 0 1 {name=l40 lab=VDDC}
T {as the first half} 210 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 560 0 0 {name=MPD2B w=0.20u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 1 {name=l41 lab=d2b}
C {lab_pin.sym} 880 560 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 920 590 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 560 0 1 {name=l44 lab=VSS}
T {as the first half} 1010 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 560 0 0 {name=MA2B w=0.30u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 530 0 1 {name=l45 lab=BL2B}
C {lab_pin.sym} 1680 560 0 0 {name=l46 lab=WL}
C {lab_pin.sym} 1720 590 0 1 {name=l47 lab=d2b}
C {lab_pin.sym} 1720 560 0 1 {name=l48 lab=VSS}
T {as the first half} 1810 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 780 0 0 {name=MS1 w=0.40u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 750 0 1 {name=l49 lab=ML}
C {lab_pin.sym} 80 780 0 0 {name=l50 lab=SL}
C {lab_pin.sym} 120 810 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 120 780 0 1 {name=l52 lab=VSS}
T {stack holds a one-bit miss below 0.15 V at sf, so ML load stays near 50 fF} 210 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MD1 w=0.40u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l53 lab=n1}
C {lab_pin.sym} 880 780 0 0 {name=l54 lab=d1}
C {lab_pin.sym} 920 810 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 920 780 0 1 {name=l56 lab=VSS}
T {same as MS1, both stacks alike} 1010 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 780 0 0 {name=MS2 w=0.40u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=l57 lab=ML}
C {lab_pin.sym} 1680 780 0 0 {name=l58 lab=SLB}
C {lab_pin.sym} 1720 810 0 1 {name=l59 lab=n2}
C {lab_pin.sym} 1720 780 0 1 {name=l60 lab=VSS}
T {same as MS1, both stacks alike} 1810 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MD2 w=0.40u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l61 lab=n2}
C {lab_pin.sym} 80 1000 0 0 {name=l62 lab=d2}
C {lab_pin.sym} 120 1030 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 120 1000 0 1 {name=l64 lab=VSS}
T {same as MS1, both stacks alike} 210 980 0 0 0.2 0.2 {}
