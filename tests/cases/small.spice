* small gate netlist on sg13g2_stdcell

.subckt small VDD VSS
+ CLK RST_N IN_1 IN_0 OUT_1 OUT_0 FLAG
X1 FLAG IN_1 IN_0 RST_N VDD VSS sg13g2_mux2_1
XOUT_0 OUT_0 CLK FLAG high VDD VSS sg13g2_dfrbpq_1
X3 high VDD VSS sg13g2_tiehi
X4 OUT_1 OUT_0 VDD VSS sg13g2_inv_1
.ends small
