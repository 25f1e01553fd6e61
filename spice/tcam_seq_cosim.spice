* Sequencer for cosimulation

* The sequencer's RTL runs in Icarus behind XSPICE bridges, with the ports of its gate netlist,
* so the macro netlist takes either and each deck includes the one it runs. The supply pins
* carry nothing, and the outputs swing from 0 to vdd, the level of VDDL in the decks.

.subckt tcam_seq VDD VSS CLK RST_N OP_1 OP_0 DATA_15 DATA_14 DATA_13 DATA_12 DATA_11 DATA_10 DATA_9
+ DATA_8 DATA_7 DATA_6 DATA_5 DATA_4 DATA_3 DATA_2 DATA_1 DATA_0 CARE_15 CARE_14 CARE_13 CARE_12
+ CARE_11 CARE_10 CARE_9 CARE_8 CARE_7 CARE_6 CARE_5 CARE_4 CARE_3 CARE_2 CARE_1 CARE_0 WORD_3
+ WORD_2 WORD_1 WORD_0 MLSO_15 MLSO_14 MLSO_13 MLSO_12 MLSO_11 MLSO_10 MLSO_9 MLSO_8 MLSO_7 MLSO_6
+ MLSO_5 MLSO_4 MLSO_3 MLSO_2 MLSO_1 MLSO_0 READY MATCH_15 MATCH_14 MATCH_13 MATCH_12 MATCH_11
+ MATCH_10 MATCH_9 MATCH_8 MATCH_7 MATCH_6 MATCH_5 MATCH_4 MATCH_3 MATCH_2 MATCH_1 MATCH_0 HIT
+ ADDR_3 ADDR_2 ADDR_1 ADDR_0 KEY_15 KEY_14 KEY_13 KEY_12 KEY_11 KEY_10 KEY_9 KEY_8 KEY_7 KEY_6
+ KEY_5 KEY_4 KEY_3 KEY_2 KEY_1 KEY_0 D1_15 D1_14 D1_13 D1_12 D1_11 D1_10 D1_9 D1_8 D1_7 D1_6 D1_5
+ D1_4 D1_3 D1_2 D1_1 D1_0 D2_15 D2_14 D2_13 D2_12 D2_11 D2_10 D2_9 D2_8 D2_7 D2_6 D2_5 D2_4 D2_3
+ D2_2 D2_1 D2_0 WL_15 WL_14 WL_13 WL_12 WL_11 WL_10 WL_9 WL_8 WL_7 WL_6 WL_5 WL_4 WL_3 WL_2 WL_1
+ WL_0 WE SE MLP MLC LE

* inputs at half the supply
* One threshold for both levels, so an input never passes through X, which Icarus would take
* for a clock edge.
ain [ CLK RST_N OP_1 OP_0 DATA_15 DATA_14 DATA_13 DATA_12 DATA_11 DATA_10 DATA_9 DATA_8 DATA_7
+ DATA_6 DATA_5 DATA_4 DATA_3 DATA_2 DATA_1 DATA_0 CARE_15 CARE_14 CARE_13 CARE_12 CARE_11 CARE_10
+ CARE_9 CARE_8 CARE_7 CARE_6 CARE_5 CARE_4 CARE_3 CARE_2 CARE_1 CARE_0 WORD_3 WORD_2 WORD_1 WORD_0
+ MLSO_15 MLSO_14 MLSO_13 MLSO_12 MLSO_11 MLSO_10 MLSO_9 MLSO_8 MLSO_7 MLSO_6 MLSO_5 MLSO_4 MLSO_3
+ MLSO_2 MLSO_1 MLSO_0 ] [ clk_d rst_n_d op_1_d op_0_d data_15_d data_14_d data_13_d data_12_d
+ data_11_d data_10_d data_9_d data_8_d data_7_d data_6_d data_5_d data_4_d data_3_d data_2_d
+ data_1_d data_0_d care_15_d care_14_d care_13_d care_12_d care_11_d care_10_d care_9_d care_8_d
+ care_7_d care_6_d care_5_d care_4_d care_3_d care_2_d care_1_d care_0_d word_3_d word_2_d word_1_d
+ word_0_d mlso_15_d mlso_14_d mlso_13_d mlso_12_d mlso_11_d mlso_10_d mlso_9_d mlso_8_d mlso_7_d
+ mlso_6_d mlso_5_d mlso_4_d mlso_3_d mlso_2_d mlso_1_d mlso_0_d ] tcam_seq_in

* sequencer RTL in Icarus, started in P3
alogic [ clk_d rst_n_d op_1_d op_0_d data_15_d data_14_d data_13_d data_12_d data_11_d data_10_d
+ data_9_d data_8_d data_7_d data_6_d data_5_d data_4_d data_3_d data_2_d data_1_d data_0_d
+ care_15_d care_14_d care_13_d care_12_d care_11_d care_10_d care_9_d care_8_d care_7_d care_6_d
+ care_5_d care_4_d care_3_d care_2_d care_1_d care_0_d word_3_d word_2_d word_1_d word_0_d
+ mlso_15_d mlso_14_d mlso_13_d mlso_12_d mlso_11_d mlso_10_d mlso_9_d mlso_8_d mlso_7_d mlso_6_d
+ mlso_5_d mlso_4_d mlso_3_d mlso_2_d mlso_1_d mlso_0_d ] [ ready_q match_15_q match_14_q match_13_q
+ match_12_q match_11_q match_10_q match_9_q match_8_q match_7_q match_6_q match_5_q match_4_q
+ match_3_q match_2_q match_1_q match_0_q hit_q addr_3_q addr_2_q addr_1_q addr_0_q key_15_q
+ key_14_q key_13_q key_12_q key_11_q key_10_q key_9_q key_8_q key_7_q key_6_q key_5_q key_4_q
+ key_3_q key_2_q key_1_q key_0_q d1_15_q d1_14_q d1_13_q d1_12_q d1_11_q d1_10_q d1_9_q d1_8_q
+ d1_7_q d1_6_q d1_5_q d1_4_q d1_3_q d1_2_q d1_1_q d1_0_q d2_15_q d2_14_q d2_13_q d2_12_q d2_11_q
+ d2_10_q d2_9_q d2_8_q d2_7_q d2_6_q d2_5_q d2_4_q d2_3_q d2_2_q d2_1_q d2_0_q wl_15_q wl_14_q
+ wl_13_q wl_12_q wl_11_q wl_10_q wl_9_q wl_8_q wl_7_q wl_6_q wl_5_q wl_4_q wl_3_q wl_2_q wl_1_q
+ wl_0_q we_q se_q mlp_q mlc_q le_q ] tcam_seq_logic

* outputs with 90 ps edges
aout [ ready_q match_15_q match_14_q match_13_q match_12_q match_11_q match_10_q match_9_q match_8_q
+ match_7_q match_6_q match_5_q match_4_q match_3_q match_2_q match_1_q match_0_q hit_q addr_3_q
+ addr_2_q addr_1_q addr_0_q key_15_q key_14_q key_13_q key_12_q key_11_q key_10_q key_9_q key_8_q
+ key_7_q key_6_q key_5_q key_4_q key_3_q key_2_q key_1_q key_0_q d1_15_q d1_14_q d1_13_q d1_12_q
+ d1_11_q d1_10_q d1_9_q d1_8_q d1_7_q d1_6_q d1_5_q d1_4_q d1_3_q d1_2_q d1_1_q d1_0_q d2_15_q
+ d2_14_q d2_13_q d2_12_q d2_11_q d2_10_q d2_9_q d2_8_q d2_7_q d2_6_q d2_5_q d2_4_q d2_3_q d2_2_q
+ d2_1_q d2_0_q wl_15_q wl_14_q wl_13_q wl_12_q wl_11_q wl_10_q wl_9_q wl_8_q wl_7_q wl_6_q wl_5_q
+ wl_4_q wl_3_q wl_2_q wl_1_q wl_0_q we_q se_q mlp_q mlc_q le_q ] [ READY MATCH_15 MATCH_14 MATCH_13
+ MATCH_12 MATCH_11 MATCH_10 MATCH_9 MATCH_8 MATCH_7 MATCH_6 MATCH_5 MATCH_4 MATCH_3 MATCH_2 MATCH_1
+ MATCH_0 HIT ADDR_3 ADDR_2 ADDR_1 ADDR_0 KEY_15 KEY_14 KEY_13 KEY_12 KEY_11 KEY_10 KEY_9 KEY_8
+ KEY_7 KEY_6 KEY_5 KEY_4 KEY_3 KEY_2 KEY_1 KEY_0 D1_15 D1_14 D1_13 D1_12 D1_11 D1_10 D1_9 D1_8 D1_7
+ D1_6 D1_5 D1_4 D1_3 D1_2 D1_1 D1_0 D2_15 D2_14 D2_13 D2_12 D2_11 D2_10 D2_9 D2_8 D2_7 D2_6 D2_5
+ D2_4 D2_3 D2_2 D2_1 D2_0 WL_15 WL_14 WL_13 WL_12 WL_11 WL_10 WL_9 WL_8 WL_7 WL_6 WL_5 WL_4 WL_3
+ WL_2 WL_1 WL_0 WE SE MLP MLC LE ] tcam_seq_out

* The d_cosim delay must stay above the decks' 40 ps step cap. Icarus runs to the end of each
* step, and an output more than the delay before that end makes d_cosim cut the step back to it.
* When the retried step ended short of the output, Icarus was ahead of ngspice, and the run
* printed time reversal errors.
.model tcam_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model tcam_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tcam_seq.vvp"] delay=50p
.model tcam_seq_out dac_bridge out_low=0 out_high={vdd} t_rise=90p t_fall=90p
.ends tcam_seq
