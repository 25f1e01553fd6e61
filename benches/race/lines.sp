Match-line currents and charge

.include header.spice
.include cells.spice
.include devices.spice

* supplies; no net is named after a parameter
vvdd vdd_array 0 {vdd}
vvss vss 0 0

* test-charge phase held: MLC high keeps every charger's gate low
vmlp mlp 0 0
vmlc mlc 0 {vdd}
vle le 0 0
vwl wl 0 0

* search lines at the key 1010010111000011, held
vsl0 sl0 0 {vdd}
vslb0 slb0 0 0
vsl1 sl1 0 {vdd}
vslb1 slb1 0 0
vsl2 sl2 0 0
vslb2 slb2 0 {vdd}
vsl3 sl3 0 0
vslb3 slb3 0 {vdd}
vsl4 sl4 0 0
vslb4 slb4 0 {vdd}
vsl5 sl5 0 0
vslb5 slb5 0 {vdd}
vsl6 sl6 0 {vdd}
vslb6 slb6 0 0
vsl7 sl7 0 {vdd}
vslb7 slb7 0 0
vsl8 sl8 0 {vdd}
vslb8 slb8 0 0
vsl9 sl9 0 0
vslb9 slb9 0 {vdd}
vsl10 sl10 0 {vdd}
vslb10 slb10 0 0
vsl11 sl11 0 0
vslb11 slb11 0 {vdd}
vsl12 sl12 0 0
vslb12 slb12 0 {vdd}
vsl13 sl13 0 {vdd}
vslb13 slb13 0 0
vsl14 sl14 0 0
vslb14 slb14 0 {vdd}
vsl15 sl15 0 {vdd}
vslb15 slb15 0 0

* drawn words: word 0 holds the key with every bit cared, word 1 misses in bit 7
* The bitlines sit at the supply, as no cell sees them with its word line low.
xw0 vdd_array vdd_array vss sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8
+ sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15 vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array wl mlp mlc le
+ mlso0 tcam_word
xw1 vdd_array vdd_array vss sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8
+ sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15 vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array wl mlp mlc le
+ mlso1 tcam_word

* replica line, drawn, on the same search lines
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

* stored bits held by their d1 and d2 nodes
vw0d1_0 xw0.x0_d1 0 0
vw0d2_0 xw0.x0_d2 0 {vdd}
vw0d1_1 xw0.x1_d1 0 0
vw0d2_1 xw0.x1_d2 0 {vdd}
vw0d1_2 xw0.x2_d1 0 {vdd}
vw0d2_2 xw0.x2_d2 0 0
vw0d1_3 xw0.x3_d1 0 {vdd}
vw0d2_3 xw0.x3_d2 0 0
vw0d1_4 xw0.x4_d1 0 {vdd}
vw0d2_4 xw0.x4_d2 0 0
vw0d1_5 xw0.x5_d1 0 {vdd}
vw0d2_5 xw0.x5_d2 0 0
vw0d1_6 xw0.x6_d1 0 0
vw0d2_6 xw0.x6_d2 0 {vdd}
vw0d1_7 xw0.x7_d1 0 0
vw0d2_7 xw0.x7_d2 0 {vdd}
vw0d1_8 xw0.x8_d1 0 0
vw0d2_8 xw0.x8_d2 0 {vdd}
vw0d1_9 xw0.x9_d1 0 {vdd}
vw0d2_9 xw0.x9_d2 0 0
vw0d1_10 xw0.x10_d1 0 0
vw0d2_10 xw0.x10_d2 0 {vdd}
vw0d1_11 xw0.x11_d1 0 {vdd}
vw0d2_11 xw0.x11_d2 0 0
vw0d1_12 xw0.x12_d1 0 {vdd}
vw0d2_12 xw0.x12_d2 0 0
vw0d1_13 xw0.x13_d1 0 0
vw0d2_13 xw0.x13_d2 0 {vdd}
vw0d1_14 xw0.x14_d1 0 {vdd}
vw0d2_14 xw0.x14_d2 0 0
vw0d1_15 xw0.x15_d1 0 0
vw0d2_15 xw0.x15_d2 0 {vdd}
vw1d1_0 xw1.x0_d1 0 0
vw1d2_0 xw1.x0_d2 0 {vdd}
vw1d1_1 xw1.x1_d1 0 0
vw1d2_1 xw1.x1_d2 0 {vdd}
vw1d1_2 xw1.x2_d1 0 {vdd}
vw1d2_2 xw1.x2_d2 0 0
vw1d1_3 xw1.x3_d1 0 {vdd}
vw1d2_3 xw1.x3_d2 0 0
vw1d1_4 xw1.x4_d1 0 {vdd}
vw1d2_4 xw1.x4_d2 0 0
vw1d1_5 xw1.x5_d1 0 {vdd}
vw1d2_5 xw1.x5_d2 0 0
vw1d1_6 xw1.x6_d1 0 0
vw1d2_6 xw1.x6_d2 0 {vdd}
vw1d1_7 xw1.x7_d1 0 {vdd}
vw1d2_7 xw1.x7_d2 0 0
vw1d1_8 xw1.x8_d1 0 0
vw1d2_8 xw1.x8_d2 0 {vdd}
vw1d1_9 xw1.x9_d1 0 {vdd}
vw1d2_9 xw1.x9_d2 0 0
vw1d1_10 xw1.x10_d1 0 0
vw1d2_10 xw1.x10_d2 0 {vdd}
vw1d1_11 xw1.x11_d1 0 {vdd}
vw1d2_11 xw1.x11_d2 0 0
vw1d1_12 xw1.x12_d1 0 {vdd}
vw1d2_12 xw1.x12_d2 0 0
vw1d1_13 xw1.x13_d1 0 0
vw1d2_13 xw1.x13_d2 0 {vdd}
vw1d1_14 xw1.x14_d1 0 {vdd}
vw1d2_14 xw1.x14_d2 0 0
vw1d1_15 xw1.x15_d1 0 0
vw1d2_15 xw1.x15_d2 0 {vdd}

* the three lines forced from one source, each through its own ammeter
* The ramp of the charge bench runs at about the rate of a matched line at tt.
vml ml_force 0 dc 0 pwl(0 0 0.2n 0 2.2n {vdd})
vsense0 ml_force xw0.ml 0
vsense1 ml_force xw1.ml 0
vsense2 ml_force xrep.rml 0

* the controllers' inverter, drawn sizes, with its input tied to its output
xinvn inv inv vss vss sg13_lv_nmos w={inverter_wn} l={inverter_ln}
xinvp inv inv vdd_array vdd_array sg13_lv_pmos w={inverter_wp} l={inverter_lp}

* the replica's detector, drawn sizes, tied the same way
xdetn det det vss vss sg13_lv_nmos w={detector_wn} l={detector_ln}
xdetp det det vdd_array vdd_array sg13_lv_pmos w={detector_wp} l={detector_lp}

.control
save vdd_array ml_force i(vsense0) i(vsense1) i(vsense2) inv det
op
let top = v(vdd_array)
set top = "$&top"
wrdata threshold.txt v(inv) v(det)

* currents into the lines, forced from 0 to VDD
dc vml 0 $top 20m
wrdata currents.txt v(ml_force) i(vsense0) i(vsense1) i(vsense2)

* charge drawn by the lines on a ramp
tran 20p 2.3n 0.2n
wrdata ramp.txt v(ml_force) i(vsense0) i(vsense1) i(vsense2)

* one sweep or operating point for each mismatch term, written in by the race model
.endc

.end
