* cut-down extracted word: the devices of the race and a few others
.subckt tcam_word VDD VSS SL_7 SLB_7 MLP MLC LE MLSO
X3 x7_n1 x7_d1 VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X4 x7_n2 x7_d2 VSS VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X101 ml SL_7 x7_n1 VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X102 x7_n2 SLB_7 ml VSS sg13_lv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X110 ml xctrl_g VDD VDD sg13_lv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.3u pre_layout=0
X153 xctrl_inv ml VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X183 VSS ml xctrl_inv VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X204 ml xctrl_g VDD VDD sg13_lv_pmos w=0.45u l=0.3u
X211 VSS MLC xctrl_g VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X160 xsa_sense ml VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw1 VSS ml 1.137e-14
Cw2 MLP ml 0.65f
Cw3 ml xctrl_inv 9.5563e-16
Cw4 VSS xctrl_g 3.2868e-16
.ends
