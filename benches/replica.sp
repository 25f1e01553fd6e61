Drawn replica line, detector crossing

.include ../spice/tcam_replica.spice
.include ../build/netlists/tcam_sldrv.spice

.param vdd=1.2
* gate load per um of width, as on the write bench
.param cg_um=2f

* supplies; no net is named after a parameter
vvdd vdd_array 0 {vdd}
vvss vss 0 0

* sequencer phases: P0 pre-discharge to 1 ns, then test-charge for 1.9 ns
* MLC falls where the replica mode would end it at the slow corner (1.6 ns to the detector
* and 0.3 ns through the latch and MLC gate), so that the line stops below VDD.
vmlp s_mlp 0 pwl(0 0 1.0n 0 1.1n {vdd})
vmlc s_mlc 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.9n {vdd} 3.0n 0)
rmlp s_mlp mlp_n 1k
rmlc s_mlc mlci 1k

* edge gates of the array, clamp inputs released
xmlp_inv mlpi mlp_n vdd_array vss sg13g2_inv_1
xgmlp mlp mlpi vss vdd_array vss sg13g2_or2_2
xgmlc mlc mlci vdd_array vdd_array vss sg13g2_and2_2
xgse se vdd_array vdd_array vdd_array vss sg13g2_and2_2

* phase lines: wire and the controller gates of the 16 words
cmlp mlp vss {11f + 16*0.65*cg_um}
cmlc mlc vss {11f + 16*0.45*cg_um}
cse se vss 16f

* key register outputs, 1011001101001101, held since the previous search
vkey0 s_key0 0 {vdd}
rkey0 s_key0 key0 1k
vkey1 s_key1 0 0
rkey1 s_key1 key1 1k
vkey2 s_key2 0 {vdd}
rkey2 s_key2 key2 1k
vkey3 s_key3 0 {vdd}
rkey3 s_key3 key3 1k
vkey4 s_key4 0 0
rkey4 s_key4 key4 1k
vkey5 s_key5 0 0
rkey5 s_key5 key5 1k
vkey6 s_key6 0 {vdd}
rkey6 s_key6 key6 1k
vkey7 s_key7 0 0
rkey7 s_key7 key7 1k
vkey8 s_key8 0 {vdd}
rkey8 s_key8 key8 1k
vkey9 s_key9 0 {vdd}
rkey9 s_key9 key9 1k
vkey10 s_key10 0 0
rkey10 s_key10 key10 1k
vkey11 s_key11 0 0
rkey11 s_key11 key11 1k
vkey12 s_key12 0 {vdd}
rkey12 s_key12 key12 1k
vkey13 s_key13 0 {vdd}
rkey13 s_key13 key13 1k
vkey14 s_key14 0 0
rkey14 s_key14 key14 1k
vkey15 s_key15 0 {vdd}
rkey15 s_key15 key15 1k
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

* search-line wire and the compare gates of the 16 words
csl0 sl0 vss {11f + 16*0.4*cg_um}
cslb0 slb0 vss {11f + 16*0.4*cg_um}
csl1 sl1 vss {11f + 16*0.4*cg_um}
cslb1 slb1 vss {11f + 16*0.4*cg_um}
csl2 sl2 vss {11f + 16*0.4*cg_um}
cslb2 slb2 vss {11f + 16*0.4*cg_um}
csl3 sl3 vss {11f + 16*0.4*cg_um}
cslb3 slb3 vss {11f + 16*0.4*cg_um}
csl4 sl4 vss {11f + 16*0.4*cg_um}
cslb4 slb4 vss {11f + 16*0.4*cg_um}
csl5 sl5 vss {11f + 16*0.4*cg_um}
cslb5 slb5 vss {11f + 16*0.4*cg_um}
csl6 sl6 vss {11f + 16*0.4*cg_um}
cslb6 slb6 vss {11f + 16*0.4*cg_um}
csl7 sl7 vss {11f + 16*0.4*cg_um}
cslb7 slb7 vss {11f + 16*0.4*cg_um}
csl8 sl8 vss {11f + 16*0.4*cg_um}
cslb8 slb8 vss {11f + 16*0.4*cg_um}
csl9 sl9 vss {11f + 16*0.4*cg_um}
cslb9 slb9 vss {11f + 16*0.4*cg_um}
csl10 sl10 vss {11f + 16*0.4*cg_um}
cslb10 slb10 vss {11f + 16*0.4*cg_um}
csl11 sl11 vss {11f + 16*0.4*cg_um}
cslb11 slb11 vss {11f + 16*0.4*cg_um}
csl12 sl12 vss {11f + 16*0.4*cg_um}
cslb12 slb12 vss {11f + 16*0.4*cg_um}
csl13 sl13 vss {11f + 16*0.4*cg_um}
cslb13 slb13 vss {11f + 16*0.4*cg_um}
csl14 sl14 vss {11f + 16*0.4*cg_um}
cslb14 slb14 vss {11f + 16*0.4*cg_um}
csl15 sl15 vss {11f + 16*0.4*cg_um}
cslb15 slb15 vss {11f + 16*0.4*cg_um}

* the replica line; bitlines at the supply and the word line low
xr vdd_array vdd_array vss sl0 slb0 sl1 slb1 sl2 slb2 sl3 slb3 sl4 slb4 sl5 slb5 sl6 slb6 sl7 slb7 sl8 slb8
+ sl9 slb9 sl10 slb10 sl11 slb11 sl12 slb12 sl13 slb13 sl14 slb14 sl15 slb15 vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array
+ vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vdd_array vss mlp mlc detb
+ tcam_replica
* DETB load: the window latch's input and its wire, estimated
cdetb detb vss 5f

* dummy latches and idle state
.ic v(xr.x0.d1)=0 v(xr.x0.d1b)={vdd} v(xr.x0.d2)=0 v(xr.x0.d2b)={vdd}
.ic v(xr.x1.d1)=0 v(xr.x1.d1b)={vdd} v(xr.x1.d2)=0 v(xr.x1.d2b)={vdd}
.ic v(xr.x2.d1)=0 v(xr.x2.d1b)={vdd} v(xr.x2.d2)=0 v(xr.x2.d2b)={vdd}
.ic v(xr.x3.d1)=0 v(xr.x3.d1b)={vdd} v(xr.x3.d2)=0 v(xr.x3.d2b)={vdd}
.ic v(xr.x4.d1)=0 v(xr.x4.d1b)={vdd} v(xr.x4.d2)=0 v(xr.x4.d2b)={vdd}
.ic v(xr.x5.d1)=0 v(xr.x5.d1b)={vdd} v(xr.x5.d2)=0 v(xr.x5.d2b)={vdd}
.ic v(xr.x6.d1)=0 v(xr.x6.d1b)={vdd} v(xr.x6.d2)=0 v(xr.x6.d2b)={vdd}
.ic v(xr.x7.d1)=0 v(xr.x7.d1b)={vdd} v(xr.x7.d2)=0 v(xr.x7.d2b)={vdd}
.ic v(xr.x8.d1)=0 v(xr.x8.d1b)={vdd} v(xr.x8.d2)=0 v(xr.x8.d2b)={vdd}
.ic v(xr.x9.d1)=0 v(xr.x9.d1b)={vdd} v(xr.x9.d2)=0 v(xr.x9.d2b)={vdd}
.ic v(xr.x10.d1)=0 v(xr.x10.d1b)={vdd} v(xr.x10.d2)=0 v(xr.x10.d2b)={vdd}
.ic v(xr.x11.d1)=0 v(xr.x11.d1b)={vdd} v(xr.x11.d2)=0 v(xr.x11.d2b)={vdd}
.ic v(xr.x12.d1)=0 v(xr.x12.d1b)={vdd} v(xr.x12.d2)=0 v(xr.x12.d2b)={vdd}
.ic v(xr.x13.d1)=0 v(xr.x13.d1b)={vdd} v(xr.x13.d2)=0 v(xr.x13.d2b)={vdd}
.ic v(xr.x14.d1)=0 v(xr.x14.d1b)={vdd} v(xr.x14.d2)=0 v(xr.x14.d2b)={vdd}
.ic v(xr.x15.d1)=0 v(xr.x15.d1b)={vdd} v(xr.x15.d2)=0 v(xr.x15.d2b)={vdd}
.ic v(sl0)={vdd} v(slb0)=0 v(sl1)=0 v(slb1)={vdd} v(sl2)={vdd} v(slb2)=0 v(sl3)={vdd} v(slb3)=0
.ic v(sl4)=0 v(slb4)={vdd} v(sl5)=0 v(slb5)={vdd} v(sl6)={vdd} v(slb6)=0 v(sl7)=0 v(slb7)={vdd}
.ic v(sl8)={vdd} v(slb8)=0 v(sl9)={vdd} v(slb9)=0 v(sl10)=0 v(slb10)={vdd} v(sl11)=0 v(slb11)={vdd}
.ic v(sl12)={vdd} v(slb12)=0 v(sl13)={vdd} v(slb13)=0 v(sl14)=0 v(slb14)={vdd} v(sl15)={vdd} v(slb15)=0
.ic v(key0)={vdd} v(key1)=0 v(key2)={vdd} v(key3)={vdd} v(key4)=0 v(key5)=0 v(key6)={vdd} v(key7)=0
.ic v(key8)={vdd} v(key9)={vdd} v(key10)=0 v(key11)=0 v(key12)={vdd} v(key13)={vdd} v(key14)=0 v(key15)={vdd}
.ic v(xr.rml)=0 v(xr.xctrl.g)={vdd} v(detb)={vdd} v(mlp)={vdd} v(mlc)=0 v(se)={vdd}

.tran 20p 4n uic

.control
save vdd_array mlc xr.rml detb
run
* time from MLC rising at the replica to DETB falling, and the line level then
meas tran vdd_level find v(vdd_array) at=0.5n
let half = vdd_level/2
meas tran t_mlc when v(mlc)=$&half rise=1
meas tran detb_idle find v(detb) at=$&t_mlc
meas tran t_det when v(detb)=$&half fall=1
let det_time = 1e9*(t_det - t_mlc)
meas tran rml_det find v(xr.rml) at=$&t_det
let v_det = 1e3*rml_det

* line level as MLC falls and 0.5 ns later, with the charger off
meas tran t_end when v(mlc)=$&half fall=1
meas tran rml_end find v(xr.rml) at=$&t_end
let t_stop = t_end + 0.5n
meas tran rml_stop find v(xr.rml) at=$&t_stop
let v_stop = 1e3*rml_stop

if detb_idle gt half
  print det_time v_det v_stop
else
  echo replica: DETB was not high before MLC rose, so det_time is not given
end
.endc

.end
