* Bit column: search-line driver and write driver of one bit, as drawn by layout/tcam_column.py

.subckt tcam_column KEY D1 D2 SE WE SL SLB BL1 BL1B BL2 BL2B VDD VSL VSS
xsl KEY SE SL SLB VDD VSL VSS tcam_sldrv
xwr D1 D2 WE BL1 BL1B BL2 BL2B VDD VSS tcam_wrdrv
.ends
