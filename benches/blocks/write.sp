Write driver and one column

.param vdd=1.2
* gate load per um of width, as on the critical row's search lines
.param cg_um=2f
* word line: 80 um of wire and the access gates of the 15 other cells of the word
.param cwl={16f + 15*1.2*cg_um}

* supplies, with no net named after a parameter
vvdd vdd_array 0 {vdd}
vvss vss 0 0

* sequencer outputs, changing 0.2 ns after each 2.5 ns clock edge
* One idle cycle, then four write slots back to back (0, X, never-match, 1 over a stored 1),
* so WE stays high from the first P0 to the end of the last P3, as in the sequencer.
vwe s_we 0 pwl(0 0 2.7n 0 2.8n {vdd} 42.7n {vdd} 42.8n 0)
vwl s_wl 0 pwl(0 0 5.2n 0 5.3n {vdd} 10.2n {vdd} 10.3n 0 15.2n 0 15.3n {vdd} 20.2n {vdd} 20.3n 0
+ 25.2n 0 25.3n {vdd} 30.2n {vdd} 30.3n 0 35.2n 0 35.3n {vdd} 40.2n {vdd} 40.3n 0)
vd1 s_d1 0 pwl(0 0 2.7n 0 2.8n {vdd} 12.7n {vdd} 12.8n 0 22.7n 0 22.8n {vdd} 32.7n {vdd} 32.8n 0)
vd2 s_d2 0 pwl(0 0 22.7n 0 22.8n {vdd} 42.7n {vdd} 42.8n 0)
vidle s_idle 0 0
rwe s_we wei 1k
rwl s_wl wli 1k
rd1 s_d1 d1 1k
rd2 s_d2 d2 1k
ridle s_idle wli_idle 1k

* edge gates, clamp input released
xgwe we wei vdd_array vdd_array vss sg13g2_and2_2
xgwl0 wl0 wli vdd_array vdd_array vss sg13g2_and2_1
xgwl1 wl1 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl2 wl2 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl3 wl3 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl4 wl4 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl5 wl5 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl6 wl6 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl7 wl7 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl8 wl8 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl9 wl9 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl10 wl10 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl11 wl11 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl12 wl12 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl13 wl13 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl14 wl14 wli_idle vdd_array vdd_array vss sg13g2_and2_1
xgwl15 wl15 wli_idle vdd_array vdd_array vss sg13g2_and2_1

* write driver under test
xdrv d1 d2 we bl1 bl1b bl2 bl2b vdd_array vss tcam_wrdrv

* column of 16 cells, cell 0 written and cells 1 to 15 holding 1, X, never-match and 0 in turn
* Match and search lines are tied low, as MLP and a write slot hold them.
xc0 vss vss vss bl1 bl1b bl2 bl2b wl0 vdd_array vss tcam_cell
xc1 vss vss vss bl1 bl1b bl2 bl2b wl1 vdd_array vss tcam_cell
xc2 vss vss vss bl1 bl1b bl2 bl2b wl2 vdd_array vss tcam_cell
xc3 vss vss vss bl1 bl1b bl2 bl2b wl3 vdd_array vss tcam_cell
xc4 vss vss vss bl1 bl1b bl2 bl2b wl4 vdd_array vss tcam_cell
xc5 vss vss vss bl1 bl1b bl2 bl2b wl5 vdd_array vss tcam_cell
xc6 vss vss vss bl1 bl1b bl2 bl2b wl6 vdd_array vss tcam_cell
xc7 vss vss vss bl1 bl1b bl2 bl2b wl7 vdd_array vss tcam_cell
xc8 vss vss vss bl1 bl1b bl2 bl2b wl8 vdd_array vss tcam_cell
xc9 vss vss vss bl1 bl1b bl2 bl2b wl9 vdd_array vss tcam_cell
xc10 vss vss vss bl1 bl1b bl2 bl2b wl10 vdd_array vss tcam_cell
xc11 vss vss vss bl1 bl1b bl2 bl2b wl11 vdd_array vss tcam_cell
xc12 vss vss vss bl1 bl1b bl2 bl2b wl12 vdd_array vss tcam_cell
xc13 vss vss vss bl1 bl1b bl2 bl2b wl13 vdd_array vss tcam_cell
xc14 vss vss vss bl1 bl1b bl2 bl2b wl14 vdd_array vss tcam_cell
xc15 vss vss vss bl1 bl1b bl2 bl2b wl15 vdd_array vss tcam_cell

* wire loads, and the WE gates of the 15 other drivers (4.4 um each)
cbl1 bl1 vss 11f
cbl1b bl1b vss 11f
cbl2 bl2 vss 11f
cbl2b bl2b vss 11f
cwe we vss {16f + 15*4.4*cg_um}
cwl0 wl0 vss {cwl}
cwl1 wl1 vss {cwl}
cwl2 wl2 vss {cwl}
cwl3 wl3 vss {cwl}
cwl4 wl4 vss {cwl}
cwl5 wl5 vss {cwl}
cwl6 wl6 vss {cwl}
cwl7 wl7 vss {cwl}
cwl8 wl8 vss {cwl}
cwl9 wl9 vss {cwl}
cwl10 wl10 vss {cwl}
cwl11 wl11 vss {cwl}
cwl12 wl12 vss {cwl}
cwl13 wl13 vss {cwl}
cwl14 wl14 vss {cwl}
cwl15 wl15 vss {cwl}
cd1 d1 vss 10f
cd2 d2 vss 10f

* stored data, cell 0 holding a 1
.ic v(xc0.d1)=0 v(xc0.d1b)={vdd} v(xc0.d2)={vdd} v(xc0.d2b)=0
.ic v(xc1.d1)=0 v(xc1.d1b)={vdd} v(xc1.d2)={vdd} v(xc1.d2b)=0
.ic v(xc2.d1)=0 v(xc2.d1b)={vdd} v(xc2.d2)=0 v(xc2.d2b)={vdd}
.ic v(xc3.d1)={vdd} v(xc3.d1b)=0 v(xc3.d2)={vdd} v(xc3.d2b)=0
.ic v(xc4.d1)={vdd} v(xc4.d1b)=0 v(xc4.d2)=0 v(xc4.d2b)={vdd}
.ic v(xc5.d1)=0 v(xc5.d1b)={vdd} v(xc5.d2)={vdd} v(xc5.d2b)=0
.ic v(xc6.d1)=0 v(xc6.d1b)={vdd} v(xc6.d2)=0 v(xc6.d2b)={vdd}
.ic v(xc7.d1)={vdd} v(xc7.d1b)=0 v(xc7.d2)={vdd} v(xc7.d2b)=0
.ic v(xc8.d1)={vdd} v(xc8.d1b)=0 v(xc8.d2)=0 v(xc8.d2b)={vdd}
.ic v(xc9.d1)=0 v(xc9.d1b)={vdd} v(xc9.d2)={vdd} v(xc9.d2b)=0
.ic v(xc10.d1)=0 v(xc10.d1b)={vdd} v(xc10.d2)=0 v(xc10.d2b)={vdd}
.ic v(xc11.d1)={vdd} v(xc11.d1b)=0 v(xc11.d2)={vdd} v(xc11.d2b)=0
.ic v(xc12.d1)={vdd} v(xc12.d1b)=0 v(xc12.d2)=0 v(xc12.d2b)={vdd}
.ic v(xc13.d1)=0 v(xc13.d1b)={vdd} v(xc13.d2)={vdd} v(xc13.d2b)=0
.ic v(xc14.d1)=0 v(xc14.d1b)={vdd} v(xc14.d2)=0 v(xc14.d2b)={vdd}
.ic v(xc15.d1)={vdd} v(xc15.d1b)=0 v(xc15.d2)={vdd} v(xc15.d2b)=0

* gates idle, so that no word line or bitline pulses while uic settles them
.ic v(we)=0 v(xgwe.net1)={vdd} v(wl0)=0 v(xgwl0.net4)={vdd}
.ic v(xdrv.web)={vdd} v(xdrv.x1)={vdd} v(xdrv.y1)={vdd} v(xdrv.x2)={vdd} v(xdrv.y2)={vdd}
.ic v(wl1)=0 v(xgwl1.net4)={vdd}
.ic v(wl2)=0 v(xgwl2.net4)={vdd}
.ic v(wl3)=0 v(xgwl3.net4)={vdd}
.ic v(wl4)=0 v(xgwl4.net4)={vdd}
.ic v(wl5)=0 v(xgwl5.net4)={vdd}
.ic v(wl6)=0 v(xgwl6.net4)={vdd}
.ic v(wl7)=0 v(xgwl7.net4)={vdd}
.ic v(wl8)=0 v(xgwl8.net4)={vdd}
.ic v(wl9)=0 v(xgwl9.net4)={vdd}
.ic v(wl10)=0 v(xgwl10.net4)={vdd}
.ic v(wl11)=0 v(xgwl11.net4)={vdd}
.ic v(wl12)=0 v(xgwl12.net4)={vdd}
.ic v(wl13)=0 v(xgwl13.net4)={vdd}
.ic v(wl14)=0 v(xgwl14.net4)={vdd}
.ic v(wl15)=0 v(xgwl15.net4)={vdd}

.tran 10p 45n uic

.control
save vdd_array wl0 bl1 bl2
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save xc{$n}.d1 xc{$n}.d1b xc{$n}.d2 xc{$n}.d2b
end
run
meas tran vdd_level find v(vdd_array) at=1n
let half = vdd_level/2

* codes of cell 0 before and after each slot
compose start values 2.5e-9 12.5e-9 22.5e-9 32.5e-9
compose old1 values 0 1 0 1
compose old2 values 1 0 0 1
compose new1 values 1 0 1 0
compose new2 values 0 0 1 1
let errors = 0
let flip_ns = 0

foreach k 0 1 2 3
  let t_p0 = start[$k]
  let t_p2 = start[$k] + 7.5e-9
  let t_p3 = start[$k] + 10e-9
  let s1 = 2*new1[$k] - 1
  let s2 = 2*new2[$k] - 1
  meas tran t_wl when v(wl0)=$&half rise=1 from=$&t_p0

* check the stored value at the end of P3, with the word line low again
  meas tran a1 find v(xc0.d1) at=$&t_p3
  meas tran b1 find v(xc0.d1b) at=$&t_p3
  meas tran a2 find v(xc0.d2) at=$&t_p3
  meas tran b2 find v(xc0.d2b) at=$&t_p3
  let errors = errors + (s1*(a1 - half) le 0) + (s1*(half - b1) le 0)
  let errors = errors + (s2*(a2 - half) le 0) + (s2*(half - b2) le 0)

* time the flip of each half that changes, from WL at VDD/2 to the first sample past the crossing
* A half that never flips reads as the whole window and is counted as an error above.
  let t_end = t_p2 + 0.2e-9
  if new1[$k] ne old1[$k]
    let side = s1*(v(xc0.d1) - v(xc0.d1b))
    let first = vecmin(time + 1*((time lt t_wl) | (side le 0)))
    let flip_ns = max(flip_ns, 1e9*(min(first, t_end) - t_wl))
  end
  if new2[$k] ne old2[$k]
    let side = s2*(v(xc0.d2) - v(xc0.d2b))
    let first = vecmin(time + 1*((time lt t_wl) | (side le 0)))
    let flip_ns = max(flip_ns, 1e9*(min(first, t_end) - t_wl))
  end
end

* check cells 1 to 15 against their initial data, and their largest excursion from a rail
* The excursion is taken after 2 ns, because the first picoseconds under uic kick every node.
let disturb_mv = 0
let last = length(time) - 1
let early = time lt 2e-9
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let high1 = v(xc{$n}.d1)[0] gt half
  let high2 = v(xc{$n}.d2)[0] gt half
  let errors = errors + ((v(xc{$n}.d1)[last] gt half) ne high1) + ((v(xc{$n}.d1b)[last] gt half) eq high1)
  let errors = errors + ((v(xc{$n}.d2)[last] gt half) ne high2) + ((v(xc{$n}.d2b)[last] gt half) eq high2)
  let up1 = high1*(vdd_level - vecmin(v(xc{$n}.d1) + early)) + (1 - high1)*vecmax(v(xc{$n}.d1) - early)
  let dn1 = (1 - high1)*(vdd_level - vecmin(v(xc{$n}.d1b) + early)) + high1*vecmax(v(xc{$n}.d1b) - early)
  let up2 = high2*(vdd_level - vecmin(v(xc{$n}.d2) + early)) + (1 - high2)*vecmax(v(xc{$n}.d2) - early)
  let dn2 = (1 - high2)*(vdd_level - vecmin(v(xc{$n}.d2b) + early)) + high2*vecmax(v(xc{$n}.d2b) - early)
  let disturb_mv = max(disturb_mv, 1e3*max(max(up1, dn1), max(up2, dn2)))
end
print errors flip_ns disturb_mv
.endc

.end
