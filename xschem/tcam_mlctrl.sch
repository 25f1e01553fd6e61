v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Match-line charging controller} -400 -300 0 0 0.5 0.5 {}
T {After Rashid, Hasan and Rashid, as described in Low-Power Ternary Content-Addressable Memory} -400 -240 0 0 0.25 0.25 {}
T {Using Power Reduction of Match-Line and Search-Line, section 3.1.} -400 -210 0 0 0.25 0.25 {}
T {While MLP is high, ML is held low and g is high.} -400 -180 0 0 0.25 0.25 {}
T {While MLC is high, g is low and M2 test-charges ML.} -400 -150 0 0 0.25 0.25 {}
T {While both are low, g follows inv. A line above V_M keeps charging and the rest stop.} -400 -120 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=ML}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=MLP}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=MLC}
C {iopin.sym} -300 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M1 w=0.50u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=ML}
C {lab_pin.sym} 80 -100 0 0 {name=l2 lab=MLP}
C {lab_pin.sym} 120 -70 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=l4 lab=VSS}
T {pre-discharge, holds ML below 30 mV against M2 in a 100 ps MLP and MLC overlap at ff} 210 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M2 w=0.45u l=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l5 lab=ML}
C {lab_pin.sym} 880 -100 0 0 {name=l6 lab=g}
C {lab_pin.sym} 920 -130 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 920 -100 0 1 {name=l8 lab=VDD}
T {charger, wide enough for the drawn word to cross V_M within 1.7 ns at ss, long L for matching} 1010 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M3 w=0.30u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 90 0 1 {name=l9 lab=inv}
C {lab_pin.sym} 80 120 0 0 {name=l10 lab=ML}
C {lab_pin.sym} 120 150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 120 0 1 {name=l12 lab=VSS}
T {with M4 sets V_M near 0.5 V at 1.08 V} 210 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=M4 w=0.15u l=0.50u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 150 0 1 {name=l13 lab=inv}
C {lab_pin.sym} 880 120 0 0 {name=l14 lab=ML}
C {lab_pin.sym} 920 90 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 920 120 0 1 {name=l16 lab=VDD}
T {weak pull-up keeps V_M low and the crowbar small} 1010 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 340 0 0 {name=M5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l17 lab=g}
C {lab_pin.sym} 80 340 0 0 {name=l18 lab=MLC}
C {lab_pin.sym} 120 310 0 1 {name=l19 lab=inv}
C {lab_pin.sym} 120 340 0 1 {name=l20 lab=VDD}
T {passes a high inv to g after test-charge} 210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=M6 w=0.30u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 310 0 1 {name=l21 lab=g}
C {lab_pin.sym} 880 340 0 0 {name=l22 lab=MLC}
C {lab_pin.sym} 920 370 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 340 0 1 {name=l24 lab=VSS}
T {turns M2 on in test-charge, wins over M4 through M7 in an overlap} 1010 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=M7 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 530 0 1 {name=l25 lab=g}
C {lab_pin.sym} 80 560 0 0 {name=l26 lab=MLP}
C {lab_pin.sym} 120 590 0 1 {name=l27 lab=inv}
C {lab_pin.sym} 120 560 0 1 {name=l28 lab=VSS}
T {with M5 passes inv to g in pre-discharge} 210 540 0 0 0.2 0.2 {}
