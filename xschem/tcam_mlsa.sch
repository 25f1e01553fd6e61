v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Match-line sense amplifier and latch} -400 -300 0 0 0.5 0.5 {}
T {The latch is transparent while LE is high and holds while LE is low.} -400 -240 0 0 0.25 0.25 {}
T {MLSO high means match.} -400 -210 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=ML}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=LE}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=MLSO}
C {iopin.sym} -300 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MSN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=sense}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=ML}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
T {minimum gate load on ML} 210 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MSP w=0.30u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l5 lab=sense}
C {lab_pin.sym} 880 -100 0 0 {name=l6 lab=ML}
C {lab_pin.sym} 920 -130 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 920 -100 0 1 {name=l8 lab=VDD}
T {sets the sense threshold near VDD/2} 1010 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MEN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l9 lab=le_b}
C {lab_pin.sym} 80 120 0 0 {name=l10 lab=LE}
C {lab_pin.sym} 120 150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 120 0 1 {name=l12 lab=VSS}
T {local inverse of LE} 210 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MEP w=0.30u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l13 lab=le_b}
C {lab_pin.sym} 880 120 0 0 {name=l14 lab=LE}
C {lab_pin.sym} 920 90 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 920 120 0 1 {name=l16 lab=VDD}
T {local inverse of LE} 1010 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=MTN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l17 lab=sense}
C {lab_pin.sym} 80 340 0 0 {name=l18 lab=LE}
C {lab_pin.sym} 120 370 0 1 {name=l19 lab=latch}
C {lab_pin.sym} 120 340 0 1 {name=l20 lab=VSS}
T {pass gate open while LE is high} 210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=MTP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 880 340 0 0 {name=l22 lab=le_b}
C {lab_pin.sym} 920 310 0 1 {name=l23 lab=latch}
C {lab_pin.sym} 920 340 0 1 {name=l24 lab=VDD}
T {pass gate open while LE is high} 1010 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=MON w=0.30u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l25 lab=MLSO}
C {lab_pin.sym} 80 560 0 0 {name=l26 lab=latch}
C {lab_pin.sym} 120 590 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 120 560 0 1 {name=l28 lab=VSS}
T {drives one flop D input and 4 fF of wire} 210 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 560 0 0 {name=MOP w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 590 0 1 {name=l29 lab=MLSO}
C {lab_pin.sym} 880 560 0 0 {name=l30 lab=latch}
C {lab_pin.sym} 920 530 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 920 560 0 1 {name=l32 lab=VDD}
T {drives one flop D input and 4 fF of wire} 1010 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 780 0 0 {name=MFP1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l33 lab=hold_p}
C {lab_pin.sym} 80 780 0 0 {name=l34 lab=MLSO}
C {lab_pin.sym} 120 750 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 120 780 0 1 {name=l36 lab=VDD}
T {minimum keeper, holds while LE is low} 210 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MFP2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 1 {name=l37 lab=latch}
C {lab_pin.sym} 880 780 0 0 {name=l38 lab=LE}
C {lab_pin.sym} 920 750 0 1 {name=l39 lab=hold_p}
C {lab_pin.sym} 920 780 0 1 {name=l40 lab=VDD}
T {keeper off while LE is high} 1010 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MFN2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l41 lab=latch}
C {lab_pin.sym} 80 1000 0 0 {name=l42 lab=le_b}
C {lab_pin.sym} 120 1030 0 1 {name=l43 lab=hold_n}
C {lab_pin.sym} 120 1000 0 1 {name=l44 lab=VSS}
T {keeper off while LE is high} 210 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MFN1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l45 lab=hold_n}
C {lab_pin.sym} 880 1000 0 0 {name=l46 lab=MLSO}
C {lab_pin.sym} 920 1030 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 1000 0 1 {name=l48 lab=VSS}
T {minimum keeper, holds while LE is low} 1010 980 0 0 0.2 0.2 {}
