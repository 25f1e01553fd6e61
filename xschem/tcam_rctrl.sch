v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica charging controller and crossing detector} -400 -300 0 0 0.5 0.5 {}
T {While MLP is high, RML is held low. While MLC is high, g is low and M2 charges RML,} -400 -240 0 0 0.25 0.25 {}
T {as the controllers of the words do. When MLC falls, M5 turns M2 off, so RML stops near} -400 -210 0 0 0.25 0.25 {}
T {the detector's threshold. DETB falls when RML crosses it.} -400 -180 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=RML}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=MLP}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=MLC}
C {iopin.sym} -300 20 0 0 {name=p4 lab=DETB}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M1 w=0.50u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=RML}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=MLP}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
T {pre-discharge, as M1 of the words' controllers} 210 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M2 w=0.45u l=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l6 lab=g}
C {lab_pin.sym} 920 -70 0 1 {name=l7 lab=RML}
C {lab_pin.sym} 920 -100 0 1 {name=l8 lab=VDD}
T {charger, as M2 of the words' controllers, so the replica tracks their current} 1010 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M6 w=0.30u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l9 lab=g}
C {lab_pin.sym} 80 120 0 0 {name=l10 lab=MLC}
C {lab_pin.sym} 120 150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 120 0 1 {name=l12 lab=VSS}
T {turns M2 on with the delay of the words' M6} 210 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=M5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 880 120 0 0 {name=l14 lab=MLC}
C {lab_pin.sym} 920 150 0 1 {name=l15 lab=g}
C {lab_pin.sym} 920 120 0 1 {name=l16 lab=VDD}
T {turns M2 off when MLC falls, in place of the words' feedback} 1010 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=MDN w=0.60u l=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l17 lab=DETB}
C {lab_pin.sym} 80 340 0 0 {name=l18 lab=RML}
C {lab_pin.sym} 120 370 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 120 340 0 1 {name=l20 lab=VSS}
T {detector, twice M3 of the words in W and L: half the offset, a quarter more line load} 210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 340 0 0 {name=MDP w=0.30u l=1.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 880 340 0 0 {name=l22 lab=RML}
C {lab_pin.sym} 920 370 0 1 {name=l23 lab=DETB}
C {lab_pin.sym} 920 340 0 1 {name=l24 lab=VDD}
T {twice M4 in W and L, so the threshold stays near the words' V_M} 1010 320 0 0 0.2 0.2 {}
