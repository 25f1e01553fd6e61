v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Logic power-gating header} -400 -400 0 0 0.5 0.5 {}
T {SLEEP high turns the switched rail VDDS off. When SLEEP falls, MT charges the empty rail at a} -400 -340 0 0 0.25 0.25 {}
T {bounded current. The NAND of sleep_n and VDDS pulls the gate of MH down only once the rail is near VDDL.} -400 -310 0 0 0.25 0.25 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=SLEEP}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VDDS}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDDL}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=SLEEP}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=sleep_n}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDDL}
T {SLEEP inverter, drives two small gates} 210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=sleep_n}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=SLEEP}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VSS}
T {SLEEP inverter} 1010 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 220 0 0 {name=MGP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 80 220 0 0 {name=l10 lab=sleep_n}
C {lab_pin.sym} 120 250 0 1 {name=l11 lab=gate}
C {lab_pin.sym} 120 220 0 1 {name=l12 lab=VDDL}
T {turns the header off within 10 ns of SLEEP rising, while the clock is stopped} 210 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MGP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l13 lab=VDDL}
C {lab_pin.sym} 880 220 0 0 {name=l14 lab=VDDS}
C {lab_pin.sym} 920 250 0 1 {name=l15 lab=gate}
C {lab_pin.sym} 920 220 0 1 {name=l16 lab=VDDL}
T {holds the header off until VDDS is within about a threshold of VDDL} 1010 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MGN1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l17 lab=gate}
C {lab_pin.sym} 80 440 0 0 {name=l18 lab=VDDS}
C {lab_pin.sym} 120 470 0 1 {name=l19 lab=stack}
C {lab_pin.sym} 120 440 0 1 {name=l20 lab=VSS}
T {Holds the gate of MH firmly low against the rail's clock-edge coupling through its 300 um of gate. A 1u by 0.3u pair let the gate dip below ground and stalled the solver at sf_cold} 210 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MGN2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 1 {name=l21 lab=stack}
C {lab_pin.sym} 880 440 0 0 {name=l22 lab=sleep_n}
C {lab_pin.sym} 920 470 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 440 0 1 {name=l24 lab=VSS}
T {as MGN1} 1010 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 660 0 0 {name=MT w=20u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l25 lab=VDDL}
C {lab_pin.sym} 80 660 0 0 {name=l26 lab=SLEEP}
C {lab_pin.sym} 120 690 0 1 {name=l27 lab=VDDS}
C {lab_pin.sym} 120 660 0 1 {name=l28 lab=VDDL}
T {trickle, on as soon as SLEEP falls. 1.8 mA into an empty rail at ff_hot} 210 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MH w=300u l=0.3u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l29 lab=VDDL}
C {lab_pin.sym} 880 660 0 0 {name=l30 lab=gate}
C {lab_pin.sym} 920 690 0 1 {name=l31 lab=VDDS}
C {lab_pin.sym} 920 660 0 1 {name=l32 lab=VDDL}
T {main header, 5 um fingers. 1.1% drop at 0.76 mA at ss_cold, 0.38 nA/um off at ff_hot} 1010 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 900 0 0 {name=C1 model=cap_cmim w=70.0e-6 l=70.0e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 100 870 0 1 {name=l33 lab=VDDS}
C {lab_pin.sym} 100 930 0 1 {name=l34 lab=VSS}
T {MIM decap, 7.35 pF each. Carries the clock-edge charge (droop 4.0% at ss_cold), leaks nothing} 210 880 0 0 0.2 0.2 {}
C {capa.sym} 1000 900 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 870 0 1 {name=l35 lab=gate}
C {lab_pin.sym} 1000 930 0 1 {name=l36 lab=VSS}
T {Wire load estimate, 50 um of gate strap along the header's 60 fingers} 1090 880 0 0 0.2 0.2 {}
C {capa.sym} 100 1100 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1070 0 1 {name=l37 lab=sleep_n}
C {lab_pin.sym} 100 1130 0 1 {name=l38 lab=VSS}
T {Wire load estimate, 10 um from the inverter to the NAND} 190 1080 0 0 0.2 0.2 {}
