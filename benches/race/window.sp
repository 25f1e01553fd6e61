Race window, critical row on the drawn words

.include header.spice
.include cells.spice
.include wiring.spice

* gate load of one compare NMOS on a search line (w=0.4u, about 0.8 fF), and of 14 more words
.param cg_stack=0.8f
* test-charge window: 1 ends it at the replica's crossing, 0 keeps the whole of P1
.param win=1

* supplies; no net is named after a parameter, or ngspice may read it as one
vvdd vdd_array 0 {vdd}
vvddl vdd_logic 0 {vdd}
vvss vss 0 0

* clock, 400 MHz
* The run starts just after the edge that begins P0, so the clock starts high and the
* phase flops start in their P0 state.
vclk s_clk 0 pulse({vdd} 0 1.21n 80p 80p 1.17n 2.5n)
rclk s_clk clk 50

* next-state inputs of the phase flops, changing mid-cycle
vmlp s_mlp 0 pwl(0 0 1.2n 0 1.3n {vdd} 8.7n {vdd} 8.8n 0)
vmlc s_mlc 0 pwl(0 0 1.2n 0 1.3n {vdd} 3.7n {vdd} 3.8n 0)
vle s_le 0 pwl(0 0 3.7n 0 3.8n {vdd} 6.2n {vdd} 6.3n 0)
rmlp s_mlp mlp_d 1k
rmlc s_mlc mlc_d 1k
rle s_le le_d 1k

* phase flops and the MLP inverter of the sequencer, on the logic supply
* All three flops take the same edge. The MLC edge gate holds MLC low until MLP has fallen.
xmlp_n mlp_n clk mlp_d vdd_logic vdd_logic vss sg13g2_dfrbpq_1
xmlp_inv mlpi mlp_n vdd_logic vss sg13g2_inv_1
xmlc mlci clk mlc_d vdd_logic vdd_logic vss sg13g2_dfrbpq_1
xle lei clk le_d vdd_logic vdd_logic vss sg13g2_dfrbpq_1

* logic-to-array wires
* The MLP wire starts at the inverter, which sits beside its flop.
cmlpi mlpi vss 10f
cmlci mlci vss 10f
clei lei vss 10f

* edge gates of the array, clamp inputs released (iso at 0, isob at the array supply)
* SE stays high for back-to-back searches, and the word lines stay low.
xgmlp mlp mlpi vss vdd_array vss sg13g2_or2_2
xgmlc mlc mlp ended vdd_array vss sg13g2_nor2_2
xgend ended mlci vdd_array done_b vdd_array vss sg13g2_nand3_1
xgle le lei vdd_array vdd_array vss sg13g2_and2_2
xgse se vdd_logic vdd_array vdd_array vss sg13g2_and2_2
xgwl0 wl0 vss vdd_array vdd_array vss sg13g2_and2_1
xgwl1 wl1 vss vdd_array vdd_array vss sg13g2_and2_1

* window logic of the array: MLC rises after MLP falls, and ends at the replica's crossing
vwin win 0 {win*vdd}
xcrossed crossed detb win vdd_array vss sg13g2_nor2b_1
xdone_b done_b crossed done vdd_array vss sg13g2_nor2_1
xdone done mlp done_b vdd_array vss sg13g2_nor2_1

* replica line, drawn, on the search lines, with its bitlines at the supply and its word line low
xrep vdd_array vdd_array vss sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8
+ sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15 vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vss mlp mlc detb
+ tcam_replica

* key register outputs, previous key 0011001101100101 to present key 1010010111000011
* Eight bits change, bit 7 among them, so the miss stack of word 1 turns on only in this slot.
* The bits change 0.3 ns after the P0 edge, about the clock-to-Q delay of the flops at ss_cold.
vkey0 s_key0 0 {vdd}
rkey0 s_key0 key0 1k
vkey1 s_key1 0 pwl(0 0 0.25n 0 0.35n {vdd})
rkey1 s_key1 key1 1k
vkey2 s_key2 0 pwl(0 {vdd} 0.25n {vdd} 0.35n 0)
rkey2 s_key2 key2 1k
vkey3 s_key3 0 0
rkey3 s_key3 key3 1k
vkey4 s_key4 0 0
rkey4 s_key4 key4 1k
vkey5 s_key5 0 pwl(0 {vdd} 0.25n {vdd} 0.35n 0)
rkey5 s_key5 key5 1k
vkey6 s_key6 0 {vdd}
rkey6 s_key6 key6 1k
vkey7 s_key7 0 pwl(0 0 0.25n 0 0.35n {vdd})
rkey7 s_key7 key7 1k
vkey8 s_key8 0 {vdd}
rkey8 s_key8 key8 1k
vkey9 s_key9 0 pwl(0 {vdd} 0.25n {vdd} 0.35n 0)
rkey9 s_key9 key9 1k
vkey10 s_key10 0 pwl(0 0 0.25n 0 0.35n {vdd})
rkey10 s_key10 key10 1k
vkey11 s_key11 0 0
rkey11 s_key11 key11 1k
vkey12 s_key12 0 pwl(0 {vdd} 0.25n {vdd} 0.35n 0)
rkey12 s_key12 key12 1k
vkey13 s_key13 0 {vdd}
rkey13 s_key13 key13 1k
vkey14 s_key14 0 0
rkey14 s_key14 key14 1k
vkey15 s_key15 0 pwl(0 0 0.25n 0 0.35n {vdd})
rkey15 s_key15 key15 1k

* search-line drivers
xsl0 key0 se sl0 slb0 vdd_array vdd_array vss tcam_sldrv
xsl1 key1 se sl1 slb1 vdd_array vdd_array vss tcam_sldrv
xsl2 key2 se sl2 slb2 vdd_array vdd_array vss tcam_sldrv
xsl3 key3 se sl3 slb3 vdd_array vdd_array vss tcam_sldrv
xsl4 key4 se sl4 slb4 vdd_array vdd_array vss tcam_sldrv
xsl5 key5 se sl5 slb5 vdd_array vdd_array vss tcam_sldrv
xsl6 key6 se sl6 slb6 vdd_array vdd_array vss tcam_sldrv
xsl7 key7 se sl7 slb7 vdd_array vdd_array vss tcam_sldrv
xsl8 key8 se sl8 slb8 vdd_array vdd_array vss tcam_sldrv
xsl9 key9 se sl9 slb9 vdd_array vdd_array vss tcam_sldrv
xsl10 key10 se sl10 slb10 vdd_array vdd_array vss tcam_sldrv
xsl11 key11 se sl11 slb11 vdd_array vdd_array vss tcam_sldrv
xsl12 key12 se sl12 slb12 vdd_array vdd_array vss tcam_sldrv
xsl13 key13 se sl13 slb13 vdd_array vdd_array vss tcam_sldrv
xsl14 key14 se sl14 slb14 vdd_array vdd_array vss tcam_sldrv
xsl15 key15 se sl15 slb15 vdd_array vdd_array vss tcam_sldrv

* drawn words: word 0 holds the key with every bit cared, word 1 misses in bit 7
* The bitlines are tied to the array supply in place of the floating ones of the array,
* which no cell sees while its word line is low.
xw0 vdd_array vdd_array vss sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8
+ sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15 vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array wl0 mlp mlc le
+ mlso0 tcam_word
xw1 vdd_array vdd_array vss sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8
+ sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15 vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array wl1 mlp mlc le
+ mlso1 tcam_word

* phase-line load of the other 14 words: their controllers and sense amplifiers
xctrl2 mld2 mlp mlc vdd_array vss tcam_mlctrl
xsa2 mld2 le mlsod2 vdd_array vss tcam_mlsa
cmld2 mld2 vss {ml_wire}
xctrl3 mld3 mlp mlc vdd_array vss tcam_mlctrl
xsa3 mld3 le mlsod3 vdd_array vss tcam_mlsa
cmld3 mld3 vss {ml_wire}
xctrl4 mld4 mlp mlc vdd_array vss tcam_mlctrl
xsa4 mld4 le mlsod4 vdd_array vss tcam_mlsa
cmld4 mld4 vss {ml_wire}
xctrl5 mld5 mlp mlc vdd_array vss tcam_mlctrl
xsa5 mld5 le mlsod5 vdd_array vss tcam_mlsa
cmld5 mld5 vss {ml_wire}
xctrl6 mld6 mlp mlc vdd_array vss tcam_mlctrl
xsa6 mld6 le mlsod6 vdd_array vss tcam_mlsa
cmld6 mld6 vss {ml_wire}
xctrl7 mld7 mlp mlc vdd_array vss tcam_mlctrl
xsa7 mld7 le mlsod7 vdd_array vss tcam_mlsa
cmld7 mld7 vss {ml_wire}
xctrl8 mld8 mlp mlc vdd_array vss tcam_mlctrl
xsa8 mld8 le mlsod8 vdd_array vss tcam_mlsa
cmld8 mld8 vss {ml_wire}
xctrl9 mld9 mlp mlc vdd_array vss tcam_mlctrl
xsa9 mld9 le mlsod9 vdd_array vss tcam_mlsa
cmld9 mld9 vss {ml_wire}
xctrl10 mld10 mlp mlc vdd_array vss tcam_mlctrl
xsa10 mld10 le mlsod10 vdd_array vss tcam_mlsa
cmld10 mld10 vss {ml_wire}
xctrl11 mld11 mlp mlc vdd_array vss tcam_mlctrl
xsa11 mld11 le mlsod11 vdd_array vss tcam_mlsa
cmld11 mld11 vss {ml_wire}
xctrl12 mld12 mlp mlc vdd_array vss tcam_mlctrl
xsa12 mld12 le mlsod12 vdd_array vss tcam_mlsa
cmld12 mld12 vss {ml_wire}
xctrl13 mld13 mlp mlc vdd_array vss tcam_mlctrl
xsa13 mld13 le mlsod13 vdd_array vss tcam_mlsa
cmld13 mld13 vss {ml_wire}
xctrl14 mld14 mlp mlc vdd_array vss tcam_mlctrl
xsa14 mld14 le mlsod14 vdd_array vss tcam_mlsa
cmld14 mld14 vss {ml_wire}
xctrl15 mld15 mlp mlc vdd_array vss tcam_mlctrl
xsa15 mld15 le mlsod15 vdd_array vss tcam_mlsa
cmld15 mld15 vss {ml_wire}

* latch outputs into the sequencer's flop inputs, about 50 um of wire
cmlso0 mlso0 vss 10f
cmlso1 mlso1 vss 10f

* wire loads of the drawn array (C-only extraction of tcam_array), less the wiring inside the
* drawn rows of this bench; with the gates of 14 more words on each search line
csl0 sl0 vss {23.1f + 14*cg_stack}
cslb0 slb0 vss {23.1f + 14*cg_stack}
ckey0 key0 vss 10f
csl1 sl1 vss {23.1f + 14*cg_stack}
cslb1 slb1 vss {23.1f + 14*cg_stack}
ckey1 key1 vss 10f
csl2 sl2 vss {23.1f + 14*cg_stack}
cslb2 slb2 vss {23.1f + 14*cg_stack}
ckey2 key2 vss 10f
csl3 sl3 vss {23.1f + 14*cg_stack}
cslb3 slb3 vss {23.1f + 14*cg_stack}
ckey3 key3 vss 10f
csl4 sl4 vss {23.1f + 14*cg_stack}
cslb4 slb4 vss {23.1f + 14*cg_stack}
ckey4 key4 vss 10f
csl5 sl5 vss {23.1f + 14*cg_stack}
cslb5 slb5 vss {23.1f + 14*cg_stack}
ckey5 key5 vss 10f
csl6 sl6 vss {23.1f + 14*cg_stack}
cslb6 slb6 vss {23.1f + 14*cg_stack}
ckey6 key6 vss 10f
csl7 sl7 vss {23.1f + 14*cg_stack}
cslb7 slb7 vss {23.1f + 14*cg_stack}
ckey7 key7 vss 10f
csl8 sl8 vss {23.1f + 14*cg_stack}
cslb8 slb8 vss {23.1f + 14*cg_stack}
ckey8 key8 vss 10f
csl9 sl9 vss {23.1f + 14*cg_stack}
cslb9 slb9 vss {23.1f + 14*cg_stack}
ckey9 key9 vss 10f
csl10 sl10 vss {23.1f + 14*cg_stack}
cslb10 slb10 vss {23.1f + 14*cg_stack}
ckey10 key10 vss 10f
csl11 sl11 vss {23.1f + 14*cg_stack}
cslb11 slb11 vss {23.1f + 14*cg_stack}
ckey11 key11 vss 10f
csl12 sl12 vss {23.1f + 14*cg_stack}
cslb12 slb12 vss {23.1f + 14*cg_stack}
ckey12 key12 vss 10f
csl13 sl13 vss {23.1f + 14*cg_stack}
cslb13 slb13 vss {23.1f + 14*cg_stack}
ckey13 key13 vss 10f
csl14 sl14 vss {23.1f + 14*cg_stack}
cslb14 slb14 vss {23.1f + 14*cg_stack}
ckey14 key14 vss 10f
csl15 sl15 vss {23.1f + 14*cg_stack}
cslb15 slb15 vss {23.1f + 14*cg_stack}
ckey15 key15 vss 10f
* MLP 39.2, MLC 35.9 and LE 40.8 fF in the array, less 1.7, 1.7 and 2.4 fF inside each drawn word
* and 1.1 and 1.5 fF of MLP and MLC inside the replica; SE is all in the driver row and the
* gate block's channel. A word line has 11.8 fF, of which 11.1 fF is inside the drawn word.
cmlp mlp vss 34.8f
cmlc mlc vss 31.0f
cle le vss 36.0f
cse se vss 44.8f
cwl0 wl0 vss 0.7f
cwl1 wl1 vss 0.7f
* window latch nets in the gate block's channel; DETB less its 0.7 fF inside the replica
cdetb detb vss 4.4f
ccrossed crossed vss 3.7f
cdone done vss 4.9f
cdone_b done_b vss 6.4f
cended ended vss 3.3f

* stored words
.ic v(xw0.x0_d1)=0 v(xw0.x0_d1b)={vdd} v(xw0.x0_d2)={vdd} v(xw0.x0_d2b)=0
.ic v(xw0.x1_d1)=0 v(xw0.x1_d1b)={vdd} v(xw0.x1_d2)={vdd} v(xw0.x1_d2b)=0
.ic v(xw0.x2_d1)={vdd} v(xw0.x2_d1b)=0 v(xw0.x2_d2)=0 v(xw0.x2_d2b)={vdd}
.ic v(xw0.x3_d1)={vdd} v(xw0.x3_d1b)=0 v(xw0.x3_d2)=0 v(xw0.x3_d2b)={vdd}
.ic v(xw0.x4_d1)={vdd} v(xw0.x4_d1b)=0 v(xw0.x4_d2)=0 v(xw0.x4_d2b)={vdd}
.ic v(xw0.x5_d1)={vdd} v(xw0.x5_d1b)=0 v(xw0.x5_d2)=0 v(xw0.x5_d2b)={vdd}
.ic v(xw0.x6_d1)=0 v(xw0.x6_d1b)={vdd} v(xw0.x6_d2)={vdd} v(xw0.x6_d2b)=0
.ic v(xw0.x7_d1)=0 v(xw0.x7_d1b)={vdd} v(xw0.x7_d2)={vdd} v(xw0.x7_d2b)=0
.ic v(xw0.x8_d1)=0 v(xw0.x8_d1b)={vdd} v(xw0.x8_d2)={vdd} v(xw0.x8_d2b)=0
.ic v(xw0.x9_d1)={vdd} v(xw0.x9_d1b)=0 v(xw0.x9_d2)=0 v(xw0.x9_d2b)={vdd}
.ic v(xw0.x10_d1)=0 v(xw0.x10_d1b)={vdd} v(xw0.x10_d2)={vdd} v(xw0.x10_d2b)=0
.ic v(xw0.x11_d1)={vdd} v(xw0.x11_d1b)=0 v(xw0.x11_d2)=0 v(xw0.x11_d2b)={vdd}
.ic v(xw0.x12_d1)={vdd} v(xw0.x12_d1b)=0 v(xw0.x12_d2)=0 v(xw0.x12_d2b)={vdd}
.ic v(xw0.x13_d1)=0 v(xw0.x13_d1b)={vdd} v(xw0.x13_d2)={vdd} v(xw0.x13_d2b)=0
.ic v(xw0.x14_d1)={vdd} v(xw0.x14_d1b)=0 v(xw0.x14_d2)=0 v(xw0.x14_d2b)={vdd}
.ic v(xw0.x15_d1)=0 v(xw0.x15_d1b)={vdd} v(xw0.x15_d2)={vdd} v(xw0.x15_d2b)=0
.ic v(xw1.x0_d1)=0 v(xw1.x0_d1b)={vdd} v(xw1.x0_d2)={vdd} v(xw1.x0_d2b)=0
.ic v(xw1.x1_d1)=0 v(xw1.x1_d1b)={vdd} v(xw1.x1_d2)={vdd} v(xw1.x1_d2b)=0
.ic v(xw1.x2_d1)={vdd} v(xw1.x2_d1b)=0 v(xw1.x2_d2)=0 v(xw1.x2_d2b)={vdd}
.ic v(xw1.x3_d1)={vdd} v(xw1.x3_d1b)=0 v(xw1.x3_d2)=0 v(xw1.x3_d2b)={vdd}
.ic v(xw1.x4_d1)={vdd} v(xw1.x4_d1b)=0 v(xw1.x4_d2)=0 v(xw1.x4_d2b)={vdd}
.ic v(xw1.x5_d1)={vdd} v(xw1.x5_d1b)=0 v(xw1.x5_d2)=0 v(xw1.x5_d2b)={vdd}
.ic v(xw1.x6_d1)=0 v(xw1.x6_d1b)={vdd} v(xw1.x6_d2)={vdd} v(xw1.x6_d2b)=0
.ic v(xw1.x7_d1)={vdd} v(xw1.x7_d1b)=0 v(xw1.x7_d2)=0 v(xw1.x7_d2b)={vdd}
.ic v(xw1.x8_d1)=0 v(xw1.x8_d1b)={vdd} v(xw1.x8_d2)={vdd} v(xw1.x8_d2b)=0
.ic v(xw1.x9_d1)={vdd} v(xw1.x9_d1b)=0 v(xw1.x9_d2)=0 v(xw1.x9_d2b)={vdd}
.ic v(xw1.x10_d1)=0 v(xw1.x10_d1b)={vdd} v(xw1.x10_d2)={vdd} v(xw1.x10_d2b)=0
.ic v(xw1.x11_d1)={vdd} v(xw1.x11_d1b)=0 v(xw1.x11_d2)=0 v(xw1.x11_d2b)={vdd}
.ic v(xw1.x12_d1)={vdd} v(xw1.x12_d1b)=0 v(xw1.x12_d2)=0 v(xw1.x12_d2b)={vdd}
.ic v(xw1.x13_d1)=0 v(xw1.x13_d1b)={vdd} v(xw1.x13_d2)={vdd} v(xw1.x13_d2b)=0
.ic v(xw1.x14_d1)={vdd} v(xw1.x14_d1b)=0 v(xw1.x14_d2)=0 v(xw1.x14_d2b)={vdd}
.ic v(xw1.x15_d1)=0 v(xw1.x15_d1b)={vdd} v(xw1.x15_d2)={vdd} v(xw1.x15_d2b)=0

* search lines at the previous key
.ic v(key0)={vdd} v(sl0)={vdd} v(slb0)=0
.ic v(key1)=0 v(sl1)=0 v(slb1)={vdd}
.ic v(key2)={vdd} v(sl2)={vdd} v(slb2)=0
.ic v(key3)=0 v(sl3)=0 v(slb3)={vdd}
.ic v(key4)=0 v(sl4)=0 v(slb4)={vdd}
.ic v(key5)={vdd} v(sl5)={vdd} v(slb5)=0
.ic v(key6)={vdd} v(sl6)={vdd} v(slb6)=0
.ic v(key7)=0 v(sl7)=0 v(slb7)={vdd}
.ic v(key8)={vdd} v(sl8)={vdd} v(slb8)=0
.ic v(key9)={vdd} v(sl9)={vdd} v(slb9)=0
.ic v(key10)=0 v(sl10)=0 v(slb10)={vdd}
.ic v(key11)=0 v(sl11)=0 v(slb11)={vdd}
.ic v(key12)={vdd} v(sl12)={vdd} v(slb12)=0
.ic v(key13)={vdd} v(sl13)={vdd} v(slb13)=0
.ic v(key14)=0 v(sl14)=0 v(slb14)={vdd}
.ic v(key15)=0 v(sl15)=0 v(slb15)={vdd}

* controllers idle and lines discharged, as MLP holds them; latches hold the wrong decision
.ic v(xw0.ml)=0 v(xw0.xctrl_inv)={vdd} v(xw0.xctrl_g)={vdd} v(xw0.xsa_sense)={vdd} v(xw0.xsa_le_b)={vdd}
.ic v(xw1.ml)=0 v(xw1.xctrl_inv)={vdd} v(xw1.xctrl_g)={vdd} v(xw1.xsa_sense)={vdd} v(xw1.xsa_le_b)={vdd}
.ic v(xw0.xsa_latch)={vdd} v(mlso0)=0 v(xw1.xsa_latch)=0 v(mlso1)={vdd}
.ic v(mld2)=0 v(xctrl2.inv)={vdd} v(xctrl2.g)={vdd} v(xsa2.sense)={vdd} v(xsa2.le_b)={vdd} v(xsa2.latch)={vdd}
.ic v(mld3)=0 v(xctrl3.inv)={vdd} v(xctrl3.g)={vdd} v(xsa3.sense)={vdd} v(xsa3.le_b)={vdd} v(xsa3.latch)={vdd}
.ic v(mld4)=0 v(xctrl4.inv)={vdd} v(xctrl4.g)={vdd} v(xsa4.sense)={vdd} v(xsa4.le_b)={vdd} v(xsa4.latch)={vdd}
.ic v(mld5)=0 v(xctrl5.inv)={vdd} v(xctrl5.g)={vdd} v(xsa5.sense)={vdd} v(xsa5.le_b)={vdd} v(xsa5.latch)={vdd}
.ic v(mld6)=0 v(xctrl6.inv)={vdd} v(xctrl6.g)={vdd} v(xsa6.sense)={vdd} v(xsa6.le_b)={vdd} v(xsa6.latch)={vdd}
.ic v(mld7)=0 v(xctrl7.inv)={vdd} v(xctrl7.g)={vdd} v(xsa7.sense)={vdd} v(xsa7.le_b)={vdd} v(xsa7.latch)={vdd}
.ic v(mld8)=0 v(xctrl8.inv)={vdd} v(xctrl8.g)={vdd} v(xsa8.sense)={vdd} v(xsa8.le_b)={vdd} v(xsa8.latch)={vdd}
.ic v(mld9)=0 v(xctrl9.inv)={vdd} v(xctrl9.g)={vdd} v(xsa9.sense)={vdd} v(xsa9.le_b)={vdd} v(xsa9.latch)={vdd}
.ic v(mld10)=0 v(xctrl10.inv)={vdd} v(xctrl10.g)={vdd} v(xsa10.sense)={vdd} v(xsa10.le_b)={vdd} v(xsa10.latch)={vdd}
.ic v(mld11)=0 v(xctrl11.inv)={vdd} v(xctrl11.g)={vdd} v(xsa11.sense)={vdd} v(xsa11.le_b)={vdd} v(xsa11.latch)={vdd}
.ic v(mld12)=0 v(xctrl12.inv)={vdd} v(xctrl12.g)={vdd} v(xsa12.sense)={vdd} v(xsa12.le_b)={vdd} v(xsa12.latch)={vdd}
.ic v(mld13)=0 v(xctrl13.inv)={vdd} v(xctrl13.g)={vdd} v(xsa13.sense)={vdd} v(xsa13.le_b)={vdd} v(xsa13.latch)={vdd}
.ic v(mld14)=0 v(xctrl14.inv)={vdd} v(xctrl14.g)={vdd} v(xsa14.sense)={vdd} v(xsa14.le_b)={vdd} v(xsa14.latch)={vdd}
.ic v(mld15)=0 v(xctrl15.inv)={vdd} v(xctrl15.g)={vdd} v(xsa15.sense)={vdd} v(xsa15.le_b)={vdd} v(xsa15.latch)={vdd}

* phase flops just after the P0 edge, with the clock high and every output low
.ic v(xmlp_n.db)={vdd} v(xmlp_n.net6)={vdd} v(xmlp_n.net7)={vdd} v(xmlp_n.net9)={vdd} v(xmlp_n.net4)=0
.ic v(xmlp_n.net5)=0 v(xmlp_n.net2)={vdd} v(xmlp_n.net1)={vdd} v(xmlp_n.clkneg)=0 v(xmlp_n.clkpos)={vdd}
.ic v(xmlc.db)={vdd} v(xmlc.net6)={vdd} v(xmlc.net7)={vdd} v(xmlc.net9)={vdd} v(xmlc.net4)=0
.ic v(xmlc.net5)=0 v(xmlc.net2)={vdd} v(xmlc.net1)={vdd} v(xmlc.clkneg)=0 v(xmlc.clkpos)={vdd}
.ic v(xle.db)={vdd} v(xle.net6)={vdd} v(xle.net7)={vdd} v(xle.net9)={vdd} v(xle.net4)=0
.ic v(xle.net5)=0 v(xle.net2)={vdd} v(xle.net1)={vdd} v(xle.clkneg)=0 v(xle.clkpos)={vdd}
.ic v(clk)={vdd} v(mlp_n)=0 v(mlpi)={vdd} v(mlci)=0 v(lei)=0

* edge gates in P0
.ic v(mlp)={vdd} v(mlc)=0 v(le)=0 v(se)={vdd} v(wl0)=0 v(wl1)=0
.ic v(xgle.net1)={vdd} v(xgwl0.net4)={vdd} v(xgwl1.net4)={vdd}

* window logic reset by MLP, replica discharged with its charger off
.ic v(ended)={vdd} v(crossed)=0 v(done)=0 v(done_b)={vdd} v(detb)={vdd}
.ic v(xrep.rml)=0 v(xrep.xctrl_g)={vdd}

* Every storage node is set above, so the run starts from it without an operating point.
* The margin is taken at the MLC fall, so the run stops soon after it.
.tran 40p 6n uic

.control
save vdd_array mlc done xw0.ml xw1.ml xw0.xctrl_g xw1.xctrl_g xrep.rml
run
meas tran vdd_level find v(vdd_array) at=1n
let half = vdd_level/2

* window at each controller: from its charger's gate down to a tenth of VDD, when the charger
* is fully on, to the MLC fall; and each line's level when it opens
* MLP has fallen by then, since MLC rises only after it.
let tenth = vdd_level/10
meas tran t_mlc when v(mlc)=$&half fall=1 from=3n to=6n
meas tran t_on_match when v(xw0.xctrl_g)=$&tenth fall=1 from=1n to=5n
meas tran t_on_miss when v(xw1.xctrl_g)=$&tenth fall=1 from=1n to=5n
meas tran v_start_match find v(xw0.ml) at=$&t_on_match
meas tran v_start_miss find v(xw1.ml) at=$&t_on_miss
meas tran v_match find v(xw0.ml) at=$&t_mlc
meas tran v_miss find v(xw1.ml) at=$&t_mlc
let margin = 1000*(v_match - v_miss)

* whether the replica ended the window, rather than the end of P1
meas tran v_done find v(done) at=$&t_mlc
let replica_ended = v_done gt half
print t_mlc t_on_match t_on_miss v_start_match v_start_miss v_match v_miss margin replica_ended
wrdata window.txt v(xw0.ml) v(xw1.ml) v(mlc) v(xw0.xctrl_g) v(xrep.rml)
.endc

.end
