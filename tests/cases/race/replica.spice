* cut-down extracted replica: its charger, detector and a dummy stack
.subckt tcam_replica VDD VSS SL_0 SLB_0 MLP MLC DETB
X1 rml SL_0 x0_n1 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X2 x0_n1 VSS VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X3 rml MLP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X4 VDD xctrl_g rml VDD sg13_lv_pmos w=0.45u l=0.3u
X5 xctrl_g MLC VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X6 xctrl_g MLC VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X7 DETB rml VSS VSS sg13_lv_nmos w=0.6u l=0.26u
X8 DETB rml VDD VDD sg13_lv_pmos w=0.3u l=1u
Cw1 rml VSS 21e-15
.ends
