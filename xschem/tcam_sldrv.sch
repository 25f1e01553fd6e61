v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Search-line driver} 0 -220 0 0 0.5 0.5 {}
T {Output stages source from VSL, with their wells on VDD, so a VSL below VDD only raises their threshold} 0 -170 0 0 0.25 0.25 {}
C {iopin.sym} 40 -120 0 0 {name=p1 lab=D}
C {iopin.sym} 150 -120 0 0 {name=p2 lab=EN}
C {iopin.sym} 260 -120 0 0 {name=p3 lab=SL}
C {iopin.sym} 370 -120 0 0 {name=p4 lab=SLB}
C {iopin.sym} 480 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 590 -120 0 0 {name=p6 lab=VSL}
C {iopin.sym} 700 -120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=MA1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 80 40 0 0 {name=l2 lab=D}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=A1}
C {lab_pin.sym} 120 40 0 1 {name=l4 lab=VSS}
T {Stack pulls N1 low for the SL rise} 190 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 0 {name=MA2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l5 lab=A1}
C {lab_pin.sym} 980 40 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 1020 70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1020 40 0 1 {name=l8 lab=VSS}
T {EN device at the rail. It is off while EN is low, so D may float then} 1090 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 240 0 0 {name=MA3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 240 0 0 {name=l10 lab=D}
C {lab_pin.sym} 120 270 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 120 240 0 1 {name=l12 lab=VDD}
T {Pulls N1 high for the SL fall} 190 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=MA4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 980 240 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 1020 270 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 1020 240 0 1 {name=l16 lab=VDD}
T {Holds N1 high while EN is low, whatever D does} 1090 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MB1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l17 lab=N2}
C {lab_pin.sym} 80 440 0 0 {name=l18 lab=N1}
C {lab_pin.sym} 120 470 0 1 {name=l19 lab=B1}
C {lab_pin.sym} 120 440 0 1 {name=l20 lab=VSS}
T {N2 follows D through N1, so no inverter sits on the pin} 190 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=MB2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 410 0 1 {name=l21 lab=B1}
C {lab_pin.sym} 980 440 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 1020 470 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 440 0 1 {name=l24 lab=VSS}
T {EN device at the rail, off in idle so the stack leaks little} 1090 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MB3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 80 640 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 120 670 0 1 {name=l27 lab=N2}
C {lab_pin.sym} 120 640 0 1 {name=l28 lab=VDD}
T {Pulls N2 high for the SLB fall} 190 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 640 0 0 {name=MB4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 980 640 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 1020 670 0 1 {name=l31 lab=N2}
C {lab_pin.sym} 1020 640 0 1 {name=l32 lab=VDD}
T {Pulls N2 high when EN falls} 1090 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=MSN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l33 lab=SL}
C {lab_pin.sym} 80 840 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 120 870 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 120 840 0 1 {name=l36 lab=VSS}
T {SL below 10% within 1 ns of CLK at ss with 25 fF of line, and holds SL low in idle} 190 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 840 0 0 {name=MSP w=1.1u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l37 lab=VSL}
C {lab_pin.sym} 980 840 0 0 {name=l38 lab=N1}
C {lab_pin.sym} 1020 870 0 1 {name=l39 lab=SL}
C {lab_pin.sym} 1020 840 0 1 {name=l40 lab=VDD}
T {SL above 90% within 1 ns of CLK at ss. L 0.18 leaks 2.4x less in idle than an L 0.13 device of equal drive} 1090 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1040 0 0 {name=MSBN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l41 lab=SLB}
C {lab_pin.sym} 80 1040 0 0 {name=l42 lab=N2}
C {lab_pin.sym} 120 1070 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 120 1040 0 1 {name=l44 lab=VSS}
T {As MSN, for SLB} 190 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1040 0 0 {name=MSBP w=1.1u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l45 lab=VSL}
C {lab_pin.sym} 980 1040 0 0 {name=l46 lab=N2}
C {lab_pin.sym} 1020 1070 0 1 {name=l47 lab=SLB}
C {lab_pin.sym} 1020 1040 0 1 {name=l48 lab=VDD}
T {As MSP, for SLB. SLB settles one gate later than SL, well inside P0} 1090 1020 0 0 0.2 0.2 {}
