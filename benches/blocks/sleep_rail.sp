Switched logic rail at 400 MHz

.include ../../build/netlists/tcam_sleep.spice
.include ../../build/netlists/tcam_seq.spice

.param vdd=1.2

* drive the supplies
vvddl vdd_logic 0 {vdd}
vvss vss 0 0

* keep the header on
xsleep sleep rail vdd_logic vss tcam_sleep
vsleep s_sleep 0 0
rsleep s_sleep sleep 1k

* run the sequencer on the switched rail
xseq rail vss clk_tree rst_n op_1 op_0 data_15 data_14 data_13 data_12 data_11 data_10 data_9 data_8
+ data_7 data_6 data_5 data_4 data_3 data_2 data_1 data_0 care_15 care_14 care_13 care_12 care_11
+ care_10 care_9 care_8 care_7 care_6 care_5 care_4 care_3 care_2 care_1 care_0 word_3 word_2 word_1
+ word_0 mlso_15 mlso_14 mlso_13 mlso_12 mlso_11 mlso_10 mlso_9 mlso_8 mlso_7 mlso_6 mlso_5 mlso_4
+ mlso_3 mlso_2 mlso_1 mlso_0 ready match_15 match_14 match_13 match_12 match_11 match_10 match_9
+ match_8 match_7 match_6 match_5 match_4 match_3 match_2 match_1 match_0 hit addr_3 addr_2 addr_1
+ addr_0 key_15 key_14 key_13 key_12 key_11 key_10 key_9 key_8 key_7 key_6 key_5 key_4 key_3 key_2
+ key_1 key_0 d1_15 d1_14 d1_13 d1_12 d1_11 d1_10 d1_9 d1_8 d1_7 d1_6 d1_5 d1_4 d1_3 d1_2 d1_1 d1_0
+ d2_15 d2_14 d2_13 d2_12 d2_11 d2_10 d2_9 d2_8 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1 d2_0 wli_15
+ wli_14 wli_13 wli_12 wli_11 wli_10 wli_9 wli_8 wli_7 wli_6 wli_5 wli_4 wli_3 wli_2 wli_1 wli_0 wei
+ sei mlpi mlci lei tcam_seq

* buffer the clock on the rail
* One 8x buffer on the rail stands in for the tree that the flow inserts, so that the
* tree's edge current is drawn through the header.
vclk s_clk 0 pulse(0 {vdd} 2.46n 80p 80p 1.17n 2.5n)
rclk s_clk clk 50
xclk_tree clk_tree clk rail vss sg13g2_buf_8
cclk_tree clk_tree vss 100f

* release the reset before the first edge
vrst_n s_rst_n 0 pwl(0 0 0.950n 0 1.050n {vdd})
rrst_n s_rst_n rst_n 1k

* send a search, a write, a search, an invalidate and a search
* The host changes its inputs 0.5 ns after the edge that ends a slot, and every key bit
* toggles from one slot to the next.
vop_0 s_op_0 0 pwl(0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd})
rop_0 s_op_0 op_0 1k
vop_1 s_op_1 0 pwl(
+ 0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 30.460n 0 30.540n {vdd} 40.460n {vdd} 40.540n 0)
rop_1 s_op_1 op_1 1k
vdata_0 s_data_0 0 pwl(
+ 0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 30.460n 0 30.540n {vdd} 40.460n {vdd} 40.540n 0)
rdata_0 s_data_0 data_0 1k
vdata_1 s_data_1 0 pwl(
+ 0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rdata_1 s_data_1 data_1 1k
vdata_2 s_data_2 0 pwl(
+ 0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 30.460n 0 30.540n {vdd} 40.460n {vdd} 40.540n 0)
rdata_2 s_data_2 data_2 1k
vdata_3 s_data_3 0 pwl(
+ 0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rdata_3 s_data_3 data_3 1k
vdata_4 s_data_4 0 pwl(
+ 0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rdata_4 s_data_4 data_4 1k
vdata_5 s_data_5 0 pwl(
+ 0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 30.460n 0 30.540n {vdd} 40.460n {vdd} 40.540n 0)
rdata_5 s_data_5 data_5 1k
vdata_6 s_data_6 0 pwl(
+ 0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rdata_6 s_data_6 data_6 1k
vdata_7 s_data_7 0 pwl(
+ 0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 30.460n 0 30.540n {vdd} 40.460n {vdd} 40.540n 0)
rdata_7 s_data_7 data_7 1k
vdata_8 s_data_8 0 pwl(
+ 0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 30.460n 0 30.540n {vdd} 40.460n {vdd} 40.540n 0)
rdata_8 s_data_8 data_8 1k
vdata_9 s_data_9 0 pwl(
+ 0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rdata_9 s_data_9 data_9 1k
vdata_10 s_data_10 0 pwl(
+ 0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 30.460n 0 30.540n {vdd} 40.460n {vdd} 40.540n 0)
rdata_10 s_data_10 data_10 1k
vdata_11 s_data_11 0 pwl(
+ 0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rdata_11 s_data_11 data_11 1k
vdata_12 s_data_12 0 pwl(
+ 0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rdata_12 s_data_12 data_12 1k
vdata_13 s_data_13 0 pwl(
+ 0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 30.460n 0 30.540n {vdd} 40.460n {vdd} 40.540n 0)
rdata_13 s_data_13 data_13 1k
vdata_14 s_data_14 0 pwl(
+ 0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rdata_14 s_data_14 data_14 1k
vdata_15 s_data_15 0 pwl(
+ 0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 30.460n 0 30.540n {vdd} 40.460n {vdd} 40.540n 0)
rdata_15 s_data_15 data_15 1k
vcare_0 s_care_0 0 pwl(0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd})
rcare_0 s_care_0 care_0 1k
vcare_1 s_care_1 0 pwl(0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd})
rcare_1 s_care_1 care_1 1k
vcare_2 s_care_2 0 pwl(0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd})
rcare_2 s_care_2 care_2 1k
vcare_3 s_care_3 0 pwl(0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd})
rcare_3 s_care_3 care_3 1k
vcare_4 s_care_4 0 pwl(0 {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rcare_4 s_care_4 care_4 1k
vcare_5 s_care_5 0 pwl(0 {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rcare_5 s_care_5 care_5 1k
vcare_6 s_care_6 0 pwl(0 {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rcare_6 s_care_6 care_6 1k
vcare_7 s_care_7 0 pwl(0 {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rcare_7 s_care_7 care_7 1k
vcare_8 s_care_8 0 pwl(0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd})
rcare_8 s_care_8 care_8 1k
vcare_9 s_care_9 0 pwl(0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd})
rcare_9 s_care_9 care_9 1k
vcare_10 s_care_10 0 pwl(0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd})
rcare_10 s_care_10 care_10 1k
vcare_11 s_care_11 0 pwl(0 {vdd} 10.460n {vdd} 10.540n 0 20.460n 0 20.540n {vdd})
rcare_11 s_care_11 care_11 1k
vcare_12 s_care_12 0 pwl(0 {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rcare_12 s_care_12 care_12 1k
vcare_13 s_care_13 0 pwl(0 {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rcare_13 s_care_13 care_13 1k
vcare_14 s_care_14 0 pwl(0 {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rcare_14 s_care_14 care_14 1k
vcare_15 s_care_15 0 pwl(0 {vdd} 30.460n {vdd} 30.540n 0 40.460n 0 40.540n {vdd})
rcare_15 s_care_15 care_15 1k
vword_0 s_word_0 0 pwl(0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 40.460n 0 40.540n {vdd})
rword_0 s_word_0 word_0 1k
vword_1 s_word_1 0 pwl(0 0 20.460n 0 20.540n {vdd} 40.460n {vdd} 40.540n 0)
rword_1 s_word_1 word_1 1k
vword_2 s_word_2 0 pwl(0 0 10.460n 0 10.540n {vdd} 20.460n {vdd} 20.540n 0 40.460n 0 40.540n {vdd})
rword_2 s_word_2 word_2 1k
vword_3 s_word_3 0 pwl(0 0 20.460n 0 20.540n {vdd} 40.460n {vdd} 40.540n 0)
rword_3 s_word_3 word_3 1k

* change the sense latch outputs in P2 of each search slot
vmlso_0 s_mlso_0 0 pwl(0 0 35.460n 0 35.540n {vdd})
rmlso_0 s_mlso_0 mlso_0 1k
vmlso_1 s_mlso_1 0 pwl(0 0 35.460n 0 35.540n {vdd})
rmlso_1 s_mlso_1 mlso_1 1k
vmlso_2 s_mlso_2 0 pwl(0 0 35.460n 0 35.540n {vdd})
rmlso_2 s_mlso_2 mlso_2 1k
vmlso_3 s_mlso_3 0 pwl(0 0 35.460n 0 35.540n {vdd})
rmlso_3 s_mlso_3 mlso_3 1k
vmlso_4 s_mlso_4 0 pwl(0 0 15.460n 0 15.540n {vdd} 35.460n {vdd} 35.540n 0)
rmlso_4 s_mlso_4 mlso_4 1k
vmlso_5 s_mlso_5 0 pwl(0 0 15.460n 0 15.540n {vdd} 35.460n {vdd} 35.540n 0)
rmlso_5 s_mlso_5 mlso_5 1k
vmlso_6 s_mlso_6 0 pwl(0 0 15.460n 0 15.540n {vdd} 35.460n {vdd} 35.540n 0)
rmlso_6 s_mlso_6 mlso_6 1k
vmlso_7 s_mlso_7 0 pwl(0 0 15.460n 0 15.540n {vdd} 35.460n {vdd} 35.540n 0)
rmlso_7 s_mlso_7 mlso_7 1k
vmlso_8 s_mlso_8 0 pwl(0 0 15.460n 0 15.540n {vdd} 35.460n {vdd} 35.540n 0)
rmlso_8 s_mlso_8 mlso_8 1k
vmlso_9 s_mlso_9 0 pwl(0 0 15.460n 0 15.540n {vdd} 35.460n {vdd} 35.540n 0)
rmlso_9 s_mlso_9 mlso_9 1k
vmlso_10 s_mlso_10 0 pwl(0 0 15.460n 0 15.540n {vdd} 35.460n {vdd} 35.540n 0)
rmlso_10 s_mlso_10 mlso_10 1k
vmlso_11 s_mlso_11 0 pwl(0 0 15.460n 0 15.540n {vdd} 35.460n {vdd} 35.540n 0)
rmlso_11 s_mlso_11 mlso_11 1k
vmlso_12 s_mlso_12 0 pwl(0 0 35.460n 0 35.540n {vdd})
rmlso_12 s_mlso_12 mlso_12 1k
vmlso_13 s_mlso_13 0 pwl(0 0 35.460n 0 35.540n {vdd})
rmlso_13 s_mlso_13 mlso_13 1k
vmlso_14 s_mlso_14 0 pwl(0 0 35.460n 0 35.540n {vdd})
rmlso_14 s_mlso_14 mlso_14 1k
vmlso_15 s_mlso_15 0 pwl(0 0 35.460n 0 35.540n {vdd})
rmlso_15 s_mlso_15 mlso_15 1k

* load the outputs with wire and gate, 15 fF each
cl_ready ready vss 15f
cl_match_15 match_15 vss 15f
cl_match_14 match_14 vss 15f
cl_match_13 match_13 vss 15f
cl_match_12 match_12 vss 15f
cl_match_11 match_11 vss 15f
cl_match_10 match_10 vss 15f
cl_match_9 match_9 vss 15f
cl_match_8 match_8 vss 15f
cl_match_7 match_7 vss 15f
cl_match_6 match_6 vss 15f
cl_match_5 match_5 vss 15f
cl_match_4 match_4 vss 15f
cl_match_3 match_3 vss 15f
cl_match_2 match_2 vss 15f
cl_match_1 match_1 vss 15f
cl_match_0 match_0 vss 15f
cl_hit hit vss 15f
cl_addr_3 addr_3 vss 15f
cl_addr_2 addr_2 vss 15f
cl_addr_1 addr_1 vss 15f
cl_addr_0 addr_0 vss 15f
cl_key_15 key_15 vss 15f
cl_key_14 key_14 vss 15f
cl_key_13 key_13 vss 15f
cl_key_12 key_12 vss 15f
cl_key_11 key_11 vss 15f
cl_key_10 key_10 vss 15f
cl_key_9 key_9 vss 15f
cl_key_8 key_8 vss 15f
cl_key_7 key_7 vss 15f
cl_key_6 key_6 vss 15f
cl_key_5 key_5 vss 15f
cl_key_4 key_4 vss 15f
cl_key_3 key_3 vss 15f
cl_key_2 key_2 vss 15f
cl_key_1 key_1 vss 15f
cl_key_0 key_0 vss 15f
cl_d1_15 d1_15 vss 15f
cl_d2_15 d2_15 vss 15f
cl_d1_14 d1_14 vss 15f
cl_d2_14 d2_14 vss 15f
cl_d1_13 d1_13 vss 15f
cl_d2_13 d2_13 vss 15f
cl_d1_12 d1_12 vss 15f
cl_d2_12 d2_12 vss 15f
cl_d1_11 d1_11 vss 15f
cl_d2_11 d2_11 vss 15f
cl_d1_10 d1_10 vss 15f
cl_d2_10 d2_10 vss 15f
cl_d1_9 d1_9 vss 15f
cl_d2_9 d2_9 vss 15f
cl_d1_8 d1_8 vss 15f
cl_d2_8 d2_8 vss 15f
cl_d1_7 d1_7 vss 15f
cl_d2_7 d2_7 vss 15f
cl_d1_6 d1_6 vss 15f
cl_d2_6 d2_6 vss 15f
cl_d1_5 d1_5 vss 15f
cl_d2_5 d2_5 vss 15f
cl_d1_4 d1_4 vss 15f
cl_d2_4 d2_4 vss 15f
cl_d1_3 d1_3 vss 15f
cl_d2_3 d2_3 vss 15f
cl_d1_2 d1_2 vss 15f
cl_d2_2 d2_2 vss 15f
cl_d1_1 d1_1 vss 15f
cl_d2_1 d2_1 vss 15f
cl_d1_0 d1_0 vss 15f
cl_d2_0 d2_0 vss 15f
cl_wli_15 wli_15 vss 15f
cl_wli_14 wli_14 vss 15f
cl_wli_13 wli_13 vss 15f
cl_wli_12 wli_12 vss 15f
cl_wli_11 wli_11 vss 15f
cl_wli_10 wli_10 vss 15f
cl_wli_9 wli_9 vss 15f
cl_wli_8 wli_8 vss 15f
cl_wli_7 wli_7 vss 15f
cl_wli_6 wli_6 vss 15f
cl_wli_5 wli_5 vss 15f
cl_wli_4 wli_4 vss 15f
cl_wli_3 wli_3 vss 15f
cl_wli_2 wli_2 vss 15f
cl_wli_1 wli_1 vss 15f
cl_wli_0 wli_0 vss 15f
cl_wei wei vss 15f
cl_sei sei vss 15f
cl_mlpi mlpi vss 15f
cl_mlci mlci vss 15f
cl_lei lei vss 15f

* start with the rail up and the header on, since the operating point of the whole
* sequencer fails at ff, 1.32 V, -20 C; the reset clears the flops in the first ns
.ic v(rail)={vdd} v(xsleep.gate)=0 v(xsleep.sleep_n)={vdd}
.tran 10p 42.5n uic

.control
save rail ready vdd_logic vvddl#branch
run
meas tran vdd_level find v(vdd_logic) at=1n
let half = vdd_level/2

* check that the sequencer ran its slots
meas tran t_ready_1 when v(ready)=$&half rise=1 from=10n to=20n
meas tran t_ready_3 when v(ready)=$&half rise=3 from=10n to=42.5n

* measure the rail over twelve cycles, and its lowest point
meas tran rail_avg avg v(rail) from=10n to=40n
meas tran rail_min min v(rail) from=10n to=42.5n
meas tran i_avg avg i(vvddl) from=10n to=40n
meas tran i_min min i(vvddl) from=10n to=42.5n
let drop_avg_pct = 100*(vdd_level - rail_avg)/vdd_level
let droop_peak_pct = 100*(vdd_level - rail_min)/vdd_level
let i_avg_ma = -1000*i_avg
let i_peak_ma = -1000*i_min
print drop_avg_pct droop_peak_pct i_avg_ma i_peak_ma
.endc

.end
