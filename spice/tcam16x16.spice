* TCAM macro

.subckt tcam16x16 VDD VDDL VSS CLK RST_N SLEEP WIN OP_1 OP_0 DATA_15 DATA_14 DATA_13 DATA_12 DATA_11
+ DATA_10 DATA_9 DATA_8 DATA_7 DATA_6 DATA_5 DATA_4 DATA_3 DATA_2 DATA_1 DATA_0 CARE_15 CARE_14
+ CARE_13 CARE_12 CARE_11 CARE_10 CARE_9 CARE_8 CARE_7 CARE_6 CARE_5 CARE_4 CARE_3 CARE_2 CARE_1
+ CARE_0 WORD_3 WORD_2 WORD_1 WORD_0 READY MATCH_15 MATCH_14 MATCH_13 MATCH_12 MATCH_11 MATCH_10
+ MATCH_9 MATCH_8 MATCH_7 MATCH_6 MATCH_5 MATCH_4 MATCH_3 MATCH_2 MATCH_1 MATCH_0 HIT ADDR_3 ADDR_2
+ ADDR_1 ADDR_0

* logic rail, switched off while SLEEP is high
xsleep SLEEP vdds VDDL VSS tcam_sleep

* sequencer on the switched rail
xseq vdds VSS CLK RST_N OP_1 OP_0 DATA_15 DATA_14 DATA_13 DATA_12 DATA_11 DATA_10 DATA_9 DATA_8
+ DATA_7 DATA_6 DATA_5 DATA_4 DATA_3 DATA_2 DATA_1 DATA_0 CARE_15 CARE_14 CARE_13 CARE_12 CARE_11
+ CARE_10 CARE_9 CARE_8 CARE_7 CARE_6 CARE_5 CARE_4 CARE_3 CARE_2 CARE_1 CARE_0 WORD_3 WORD_2 WORD_1
+ WORD_0 mlso_15 mlso_14 mlso_13 mlso_12 mlso_11 mlso_10 mlso_9 mlso_8 mlso_7 mlso_6 mlso_5 mlso_4
+ mlso_3 mlso_2 mlso_1 mlso_0 ready_i MATCH_15 MATCH_14 MATCH_13 MATCH_12 MATCH_11 MATCH_10 MATCH_9
+ MATCH_8 MATCH_7 MATCH_6 MATCH_5 MATCH_4 MATCH_3 MATCH_2 MATCH_1 MATCH_0 hit_i ADDR_3 ADDR_2 ADDR_1
+ ADDR_0 key_15 key_14 key_13 key_12 key_11 key_10 key_9 key_8 key_7 key_6 key_5 key_4 key_3 key_2
+ key_1 key_0 d1_15 d1_14 d1_13 d1_12 d1_11 d1_10 d1_9 d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+ d2_15 d2_14 d2_13 d2_12 d2_11 d2_10 d2_9 d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 wli_15
+ wli_14 wli_13 wli_12 wli_11 wli_10 wli_9 wli_8 wli_7 wli_6 wli_5 wli_4 wli_3 wli_2 wli_1 wli_0 wei
+ sei mlpi mlci lei tcam_seq

* array on VDD
xarray VDD VDD VDD VSS SLEEP RST_N isob WIN key_0 key_1 key_2 key_3 key_4 key_5 key_6 key_7 key_8 key_9 key_10
+ key_11 key_12 key_13 key_14 key_15 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d1_7 d1_8 d1_9 d1_10 d1_11
+ d1_12 d1_13 d1_14 d1_15 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d2_7 d2_8 d2_9 d2_10 d2_11 d2_12 d2_13
+ d2_14 d2_15 wli_0 wli_1 wli_2 wli_3 wli_4 wli_5 wli_6 wli_7 wli_8 wli_9 wli_10 wli_11 wli_12
+ wli_13 wli_14 wli_15 sei wei mlpi mlci lei mlso_0 mlso_1 mlso_2 mlso_3 mlso_4 mlso_5 mlso_6 mlso_7
+ mlso_8 mlso_9 mlso_10 mlso_11 mlso_12 mlso_13 mlso_14 mlso_15 tcam_array

* status outputs, held low on VDD while the array is isolated
xgready READY ready_i isob VDD VSS sg13g2_and2_1
xghit HIT hit_i isob VDD VSS sg13g2_and2_1

* wires between the logic and the array, 50 um
ckey_0 key_0 VSS 10f
cd1_0 d1_0 VSS 10f
cd2_0 d2_0 VSS 10f
cmlso_0 mlso_0 VSS 10f
ckey_1 key_1 VSS 10f
cd1_1 d1_1 VSS 10f
cd2_1 d2_1 VSS 10f
cmlso_1 mlso_1 VSS 10f
ckey_2 key_2 VSS 10f
cd1_2 d1_2 VSS 10f
cd2_2 d2_2 VSS 10f
cmlso_2 mlso_2 VSS 10f
ckey_3 key_3 VSS 10f
cd1_3 d1_3 VSS 10f
cd2_3 d2_3 VSS 10f
cmlso_3 mlso_3 VSS 10f
ckey_4 key_4 VSS 10f
cd1_4 d1_4 VSS 10f
cd2_4 d2_4 VSS 10f
cmlso_4 mlso_4 VSS 10f
ckey_5 key_5 VSS 10f
cd1_5 d1_5 VSS 10f
cd2_5 d2_5 VSS 10f
cmlso_5 mlso_5 VSS 10f
ckey_6 key_6 VSS 10f
cd1_6 d1_6 VSS 10f
cd2_6 d2_6 VSS 10f
cmlso_6 mlso_6 VSS 10f
ckey_7 key_7 VSS 10f
cd1_7 d1_7 VSS 10f
cd2_7 d2_7 VSS 10f
cmlso_7 mlso_7 VSS 10f
ckey_8 key_8 VSS 10f
cd1_8 d1_8 VSS 10f
cd2_8 d2_8 VSS 10f
cmlso_8 mlso_8 VSS 10f
ckey_9 key_9 VSS 10f
cd1_9 d1_9 VSS 10f
cd2_9 d2_9 VSS 10f
cmlso_9 mlso_9 VSS 10f
ckey_10 key_10 VSS 10f
cd1_10 d1_10 VSS 10f
cd2_10 d2_10 VSS 10f
cmlso_10 mlso_10 VSS 10f
ckey_11 key_11 VSS 10f
cd1_11 d1_11 VSS 10f
cd2_11 d2_11 VSS 10f
cmlso_11 mlso_11 VSS 10f
ckey_12 key_12 VSS 10f
cd1_12 d1_12 VSS 10f
cd2_12 d2_12 VSS 10f
cmlso_12 mlso_12 VSS 10f
ckey_13 key_13 VSS 10f
cd1_13 d1_13 VSS 10f
cd2_13 d2_13 VSS 10f
cmlso_13 mlso_13 VSS 10f
ckey_14 key_14 VSS 10f
cd1_14 d1_14 VSS 10f
cd2_14 d2_14 VSS 10f
cmlso_14 mlso_14 VSS 10f
ckey_15 key_15 VSS 10f
cd1_15 d1_15 VSS 10f
cd2_15 d2_15 VSS 10f
cmlso_15 mlso_15 VSS 10f
cready ready_i VSS 2f
chit hit_i VSS 2f
.ends tcam16x16
