* TCAM array

.subckt tcam_array VDD VDDC VSL VSS SLEEP RST_N ISOB WIN KEY_0 KEY_1 KEY_2 KEY_3 KEY_4 KEY_5 KEY_6 KEY_7 KEY_8
+ KEY_9 KEY_10 KEY_11 KEY_12 KEY_13 KEY_14 KEY_15 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D1_6 D1_7 D1_8 D1_9
+ D1_10 D1_11 D1_12 D1_13 D1_14 D1_15 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6 D2_7 D2_8 D2_9 D2_10 D2_11
+ D2_12 D2_13 D2_14 D2_15 WLI_0 WLI_1 WLI_2 WLI_3 WLI_4 WLI_5 WLI_6 WLI_7 WLI_8 WLI_9 WLI_10 WLI_11
+ WLI_12 WLI_13 WLI_14 WLI_15 SEI WEI MLPI MLCI LEI MLSO_0 MLSO_1 MLSO_2 MLSO_3 MLSO_4 MLSO_5 MLSO_6
+ MLSO_7 MLSO_8 MLSO_9 MLSO_10 MLSO_11 MLSO_12 MLSO_13 MLSO_14 MLSO_15

* isolation, on VDD
* ISOB is low while SLEEP is high or RST_N is low, so the array stays idle however the logic
* comes up. It is formed here because the logic's rail is off in sleep.
xiso_b ISOB SLEEP RST_N VDD VSS sg13g2_nor2b_1
xiso iso ISOB VDD VSS sg13g2_inv_1

* edge gates on VDD
* Each gate both drives its line and clamps it, MLP high and the others low. The clamp input
* blocks the stack of the input from the logic, which floats while the rail is off.
xgmlp mlp MLPI iso VDD VSS sg13g2_or2_2
xgle le LEI ISOB VDD VSS sg13g2_and2_2
xgse se SEI ISOB VDD VSS sg13g2_and2_2
xgwe we WEI ISOB VDD VSS sg13g2_and2_2
xgwl0 wl_0 WLI_0 ISOB VDD VSS sg13g2_and2_1
xgwl1 wl_1 WLI_1 ISOB VDD VSS sg13g2_and2_1
xgwl2 wl_2 WLI_2 ISOB VDD VSS sg13g2_and2_1
xgwl3 wl_3 WLI_3 ISOB VDD VSS sg13g2_and2_1
xgwl4 wl_4 WLI_4 ISOB VDD VSS sg13g2_and2_1
xgwl5 wl_5 WLI_5 ISOB VDD VSS sg13g2_and2_1
xgwl6 wl_6 WLI_6 ISOB VDD VSS sg13g2_and2_1
xgwl7 wl_7 WLI_7 ISOB VDD VSS sg13g2_and2_1
xgwl8 wl_8 WLI_8 ISOB VDD VSS sg13g2_and2_1
xgwl9 wl_9 WLI_9 ISOB VDD VSS sg13g2_and2_1
xgwl10 wl_10 WLI_10 ISOB VDD VSS sg13g2_and2_1
xgwl11 wl_11 WLI_11 ISOB VDD VSS sg13g2_and2_1
xgwl12 wl_12 WLI_12 ISOB VDD VSS sg13g2_and2_1
xgwl13 wl_13 WLI_13 ISOB VDD VSS sg13g2_and2_1
xgwl14 wl_14 WLI_14 ISOB VDD VSS sg13g2_and2_1
xgwl15 wl_15 WLI_15 ISOB VDD VSS sg13g2_and2_1

* test-charge window
* MLC rises only once MLP has fallen, and with WIN high it falls as soon as the replica line
* has crossed its detector's threshold. The done latch holds until MLP rises again, so a
* replica that drops back cannot reopen the window. MLCI from the sequencer ends P1 in any case.
xcrossed crossed detb WIN VDD VSS sg13g2_nor2b_1
xdone_b done_b crossed done VDD VSS sg13g2_nor2_1
xdone done mlp done_b VDD VSS sg13g2_nor2_1
xgend ended MLCI ISOB done_b VDD VSS sg13g2_nand3_1
xgmlc mlc mlp ended VDD VSS sg13g2_nor2_2

* replica line, a seventeenth row on the search lines and bitlines, its word line held low
xrep VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 VSS mlp mlc detb tcam_replica

* search-line and write drivers, one column each
xsl0 KEY_0 se sl_0 slb_0 VDD VSL VSS tcam_sldrv
xsl1 KEY_1 se sl_1 slb_1 VDD VSL VSS tcam_sldrv
xsl2 KEY_2 se sl_2 slb_2 VDD VSL VSS tcam_sldrv
xsl3 KEY_3 se sl_3 slb_3 VDD VSL VSS tcam_sldrv
xsl4 KEY_4 se sl_4 slb_4 VDD VSL VSS tcam_sldrv
xsl5 KEY_5 se sl_5 slb_5 VDD VSL VSS tcam_sldrv
xsl6 KEY_6 se sl_6 slb_6 VDD VSL VSS tcam_sldrv
xsl7 KEY_7 se sl_7 slb_7 VDD VSL VSS tcam_sldrv
xsl8 KEY_8 se sl_8 slb_8 VDD VSL VSS tcam_sldrv
xsl9 KEY_9 se sl_9 slb_9 VDD VSL VSS tcam_sldrv
xsl10 KEY_10 se sl_10 slb_10 VDD VSL VSS tcam_sldrv
xsl11 KEY_11 se sl_11 slb_11 VDD VSL VSS tcam_sldrv
xsl12 KEY_12 se sl_12 slb_12 VDD VSL VSS tcam_sldrv
xsl13 KEY_13 se sl_13 slb_13 VDD VSL VSS tcam_sldrv
xsl14 KEY_14 se sl_14 slb_14 VDD VSL VSS tcam_sldrv
xsl15 KEY_15 se sl_15 slb_15 VDD VSL VSS tcam_sldrv
xwr0 D1_0 D2_0 we bl1_0 bl1b_0 bl2_0 bl2b_0 VDD VSS tcam_wrdrv
xwr1 D1_1 D2_1 we bl1_1 bl1b_1 bl2_1 bl2b_1 VDD VSS tcam_wrdrv
xwr2 D1_2 D2_2 we bl1_2 bl1b_2 bl2_2 bl2b_2 VDD VSS tcam_wrdrv
xwr3 D1_3 D2_3 we bl1_3 bl1b_3 bl2_3 bl2b_3 VDD VSS tcam_wrdrv
xwr4 D1_4 D2_4 we bl1_4 bl1b_4 bl2_4 bl2b_4 VDD VSS tcam_wrdrv
xwr5 D1_5 D2_5 we bl1_5 bl1b_5 bl2_5 bl2b_5 VDD VSS tcam_wrdrv
xwr6 D1_6 D2_6 we bl1_6 bl1b_6 bl2_6 bl2b_6 VDD VSS tcam_wrdrv
xwr7 D1_7 D2_7 we bl1_7 bl1b_7 bl2_7 bl2b_7 VDD VSS tcam_wrdrv
xwr8 D1_8 D2_8 we bl1_8 bl1b_8 bl2_8 bl2b_8 VDD VSS tcam_wrdrv
xwr9 D1_9 D2_9 we bl1_9 bl1b_9 bl2_9 bl2b_9 VDD VSS tcam_wrdrv
xwr10 D1_10 D2_10 we bl1_10 bl1b_10 bl2_10 bl2b_10 VDD VSS tcam_wrdrv
xwr11 D1_11 D2_11 we bl1_11 bl1b_11 bl2_11 bl2b_11 VDD VSS tcam_wrdrv
xwr12 D1_12 D2_12 we bl1_12 bl1b_12 bl2_12 bl2b_12 VDD VSS tcam_wrdrv
xwr13 D1_13 D2_13 we bl1_13 bl1b_13 bl2_13 bl2b_13 VDD VSS tcam_wrdrv
xwr14 D1_14 D2_14 we bl1_14 bl1b_14 bl2_14 bl2b_14 VDD VSS tcam_wrdrv
xwr15 D1_15 D2_15 we bl1_15 bl1b_15 bl2_15 bl2b_15 VDD VSS tcam_wrdrv

* words, all drawn
xw0 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_0 mlp mlc le MLSO_0 tcam_word
xw1 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_1 mlp mlc le MLSO_1 tcam_word
xw2 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_2 mlp mlc le MLSO_2 tcam_word
xw3 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_3 mlp mlc le MLSO_3 tcam_word
xw4 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_4 mlp mlc le MLSO_4 tcam_word
xw5 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_5 mlp mlc le MLSO_5 tcam_word
xw6 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_6 mlp mlc le MLSO_6 tcam_word
xw7 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_7 mlp mlc le MLSO_7 tcam_word
xw8 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_8 mlp mlc le MLSO_8 tcam_word
xw9 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_9 mlp mlc le MLSO_9 tcam_word
xw10 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_10 mlp mlc le MLSO_10 tcam_word
xw11 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_11 mlp mlc le MLSO_11 tcam_word
xw12 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_12 mlp mlc le MLSO_12 tcam_word
xw13 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_13 mlp mlc le MLSO_13 tcam_word
xw14 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_14 mlp mlc le MLSO_14 tcam_word
xw15 VDD VDDC VSS sl_0 slb_0 sl_1 slb_1 sl_2 slb_2 sl_3 slb_3 sl_4 slb_4 sl_5 slb_5 sl_6 slb_6 sl_7 slb_7
+ sl_8 slb_8 sl_9 slb_9 sl_10 slb_10 sl_11 slb_11 sl_12 slb_12 sl_13 slb_13 sl_14 slb_14 sl_15
+ slb_15 bl1_0 bl1b_0 bl2_0 bl2b_0 bl1_1 bl1b_1 bl2_1 bl2b_1 bl1_2 bl1b_2 bl2_2 bl2b_2 bl1_3 bl1b_3
+ bl2_3 bl2b_3 bl1_4 bl1b_4 bl2_4 bl2b_4 bl1_5 bl1b_5 bl2_5 bl2b_5 bl1_6 bl1b_6 bl2_6 bl2b_6 bl1_7
+ bl1b_7 bl2_7 bl2b_7 bl1_8 bl1b_8 bl2_8 bl2b_8 bl1_9 bl1b_9 bl2_9 bl2b_9 bl1_10 bl1b_10 bl2_10
+ bl2b_10 bl1_11 bl1b_11 bl2_11 bl2b_11 bl1_12 bl1b_12 bl2_12 bl2b_12 bl1_13 bl1b_13 bl2_13 bl2b_13
+ bl1_14 bl1b_14 bl2_14 bl2b_14 bl1_15 bl1b_15 bl2_15 bl2b_15 wl_15 mlp mlc le MLSO_15 tcam_word

.ends tcam_array
