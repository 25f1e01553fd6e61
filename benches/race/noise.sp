Match-line noise at the settled miss level

.include header.spice
.include cells.spice

* KLU gives wrong noise, so this deck goes back to the default solver
.option sparse

* supplies; no net is named after a parameter
vvdd vdd_array 0 {vdd}
vvss vss 0 0

* test-charge phase held: MLC high keeps every charger's gate low
vmlp mlp 0 0
vmlc mlc 0 dc {vdd} ac 1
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

* drawn word missing in bit 7, its line free to settle against the charger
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

* stored bits held by their d1 and d2 nodes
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

.control
op
wrdata settled.txt v(xw1.ml)

* output noise on the line, 1 MHz to 100 GHz
noise v(xw1.ml) vmlc dec 20 1e6 1e11
setplot noise2
wrdata noise.txt onoise_total
.endc

.end
