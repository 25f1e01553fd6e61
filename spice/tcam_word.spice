* Match-line word

* Supplies come first, since ngspice may read a node past the 99th of an instance line as a
* parameter of the same name.
.subckt tcam_word VDD VDDC VSS SL_0 SLB_0 SL_1 SLB_1 SL_2 SLB_2 SL_3 SLB_3 SL_4 SLB_4 SL_5 SLB_5 SL_6 SLB_6 SL_7
+ SLB_7 SL_8 SLB_8 SL_9 SLB_9 SL_10 SLB_10 SL_11 SLB_11 SL_12 SLB_12 SL_13 SLB_13 SL_14 SLB_14 SL_15
+ SLB_15 BL1_0 BL1B_0 BL2_0 BL2B_0 BL1_1 BL1B_1 BL2_1 BL2B_1 BL1_2 BL1B_2 BL2_2 BL2B_2 BL1_3 BL1B_3
+ BL2_3 BL2B_3 BL1_4 BL1B_4 BL2_4 BL2B_4 BL1_5 BL1B_5 BL2_5 BL2B_5 BL1_6 BL1B_6 BL2_6 BL2B_6 BL1_7
+ BL1B_7 BL2_7 BL2B_7 BL1_8 BL1B_8 BL2_8 BL2B_8 BL1_9 BL1B_9 BL2_9 BL2B_9 BL1_10 BL1B_10 BL2_10
+ BL2B_10 BL1_11 BL1B_11 BL2_11 BL2B_11 BL1_12 BL1B_12 BL2_12 BL2B_12 BL1_13 BL1B_13 BL2_13 BL2B_13
+ BL1_14 BL1B_14 BL2_14 BL2B_14 BL1_15 BL1B_15 BL2_15 BL2B_15 WL MLP MLC LE MLSO

* cells, bit 0 next to the controller
x0 ml SL_0 SLB_0 BL1_0 BL1B_0 BL2_0 BL2B_0 WL VDDC VSS tcam_cell
x1 ml SL_1 SLB_1 BL1_1 BL1B_1 BL2_1 BL2B_1 WL VDDC VSS tcam_cell
x2 ml SL_2 SLB_2 BL1_2 BL1B_2 BL2_2 BL2B_2 WL VDDC VSS tcam_cell
x3 ml SL_3 SLB_3 BL1_3 BL1B_3 BL2_3 BL2B_3 WL VDDC VSS tcam_cell
x4 ml SL_4 SLB_4 BL1_4 BL1B_4 BL2_4 BL2B_4 WL VDDC VSS tcam_cell
x5 ml SL_5 SLB_5 BL1_5 BL1B_5 BL2_5 BL2B_5 WL VDDC VSS tcam_cell
x6 ml SL_6 SLB_6 BL1_6 BL1B_6 BL2_6 BL2B_6 WL VDDC VSS tcam_cell
x7 ml SL_7 SLB_7 BL1_7 BL1B_7 BL2_7 BL2B_7 WL VDDC VSS tcam_cell
x8 ml SL_8 SLB_8 BL1_8 BL1B_8 BL2_8 BL2B_8 WL VDDC VSS tcam_cell
x9 ml SL_9 SLB_9 BL1_9 BL1B_9 BL2_9 BL2B_9 WL VDDC VSS tcam_cell
x10 ml SL_10 SLB_10 BL1_10 BL1B_10 BL2_10 BL2B_10 WL VDDC VSS tcam_cell
x11 ml SL_11 SLB_11 BL1_11 BL1B_11 BL2_11 BL2B_11 WL VDDC VSS tcam_cell
x12 ml SL_12 SLB_12 BL1_12 BL1B_12 BL2_12 BL2B_12 WL VDDC VSS tcam_cell
x13 ml SL_13 SLB_13 BL1_13 BL1B_13 BL2_13 BL2B_13 WL VDDC VSS tcam_cell
x14 ml SL_14 SLB_14 BL1_14 BL1B_14 BL2_14 BL2B_14 WL VDDC VSS tcam_cell
x15 ml SL_15 SLB_15 BL1_15 BL1B_15 BL2_15 BL2B_15 WL VDDC VSS tcam_cell

* charging controller and sense amplifier at the end of the row
xctrl ml MLP MLC VDD VSS tcam_mlctrl
xsa ml LE MLSO VDD VSS tcam_mlsa
.ends tcam_word
