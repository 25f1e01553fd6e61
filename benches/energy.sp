Search energy

* The macro on transistors searches four times back to back at 100 MHz (tests/cases/energy.txt):
* word 0 matches every key, words 1 to 15 each miss by one bit, and the key flips bits 8 to 15,
* where every word holds x, at each search. Word 0 and the replica line are drawn and run
* extracted. scripts/deck.py writes the inputs' stimulus, the stored table and the expected
* results of that case into build/benches/energy_case.spice (make all). The sequencer's RTL
* runs in Icarus, so VDD carries the array alone; the logic is left out, as the specification's
* energy row asks.
*
* Timing: a slot is one command, four 2.5 ns cycles P0 to P3. The run starts in the last cycle
* of an idle slot 0, so the first clock edge, at 2.5 ns, registers the first search. That one
* starts from idle and is not counted.
* Prints errors and margin (mV) as the search bench does, and, only if errors is 0, per_search
* (pJ from VDD per counted search), its parts per_search_p0, _p1 and _p23 by phase, and window
* (ns, the mean test-charge window at the controllers).

.include ../spice/tcam_word.spice
.include ../build/netlists/tcam_word_schematic.spice
.include ../spice/tcam_replica.spice
.include ../spice/tcam_array.spice
.include ../spice/tcam16x16.spice

* sequencer RTL in Icarus, so the switched rail carries no logic current
.include ../spice/tcam_seq_cosim.spice

.param vdd=1.2
* host drivers: 1 kohm behind each command input, 50 ohm behind the clock
.param r_input=1k

* supplies; no net is named after a parameter, or ngspice may read it as one
vvdd vdd_array 0 {vdd}
vvddl vdd_logic 0 {vdd}
vvss vss 0 0

* macro
xdut vdd_array vdd_logic vss CLK RST_N SLEEP WIN OP_1 OP_0 DATA_15 DATA_14 DATA_13 DATA_12 DATA_11
+ DATA_10 DATA_9 DATA_8 DATA_7 DATA_6 DATA_5 DATA_4 DATA_3 DATA_2 DATA_1 DATA_0 CARE_15 CARE_14
+ CARE_13 CARE_12 CARE_11 CARE_10 CARE_9 CARE_8 CARE_7 CARE_6 CARE_5 CARE_4 CARE_3 CARE_2 CARE_1
+ CARE_0 WORD_3 WORD_2 WORD_1 WORD_0 READY MATCH_15 MATCH_14 MATCH_13 MATCH_12 MATCH_11 MATCH_10
+ MATCH_9 MATCH_8 MATCH_7 MATCH_6 MATCH_5 MATCH_4 MATCH_3 MATCH_2 MATCH_1 MATCH_0 HIT ADDR_3 ADDR_2
+ ADDR_1 ADDR_0 tcam16x16

* outputs into the next stage's pins, 10 fF each
cl_ready READY vss 10f
cl_match_0 MATCH_0 vss 10f
cl_match_1 MATCH_1 vss 10f
cl_match_2 MATCH_2 vss 10f
cl_match_3 MATCH_3 vss 10f
cl_match_4 MATCH_4 vss 10f
cl_match_5 MATCH_5 vss 10f
cl_match_6 MATCH_6 vss 10f
cl_match_7 MATCH_7 vss 10f
cl_match_8 MATCH_8 vss 10f
cl_match_9 MATCH_9 vss 10f
cl_match_10 MATCH_10 vss 10f
cl_match_11 MATCH_11 vss 10f
cl_match_12 MATCH_12 vss 10f
cl_match_13 MATCH_13 vss 10f
cl_match_14 MATCH_14 vss 10f
cl_match_15 MATCH_15 vss 10f
cl_hit HIT vss 10f
cl_addr_0 ADDR_0 vss 10f
cl_addr_1 ADDR_1 vss 10f
cl_addr_2 ADDR_2 vss 10f
cl_addr_3 ADDR_3 vss 10f

* clock, 400 MHz with 80 ps edges, stopped until the first cycle of slot 0 ends
vclk s_clk 0 pulse(0 {vdd} 2.46n 80p 80p 1.17n 2.5n)
rclk s_clk CLK 50

* sleep and reset
* Both pins are driven straight from their sources. Behind a resistor, the first step of
* the uic run pulls a pin to about half the supply, which would clear the flops' state.
vsleep SLEEP 0 0
vrst RST_N 0 {vdd}

* test-charge window: 1 ends it at the replica's crossing, 0 keeps the whole of P1
.param win=1
vwin WIN 0 {win*vdd}

* OP, DATA, CARE and WORD from their PWL sources, each level set up in the middle of the slot
* before its own; the stored table; the expected results
.include ../build/benches/energy_case.spice

* replica line discharged, window logic reset by MLP
.ic v(xdut.xarray.xrep_rml)=0 v(xdut.xarray.xrep_xctrl_g)={vdd} v(xdut.xarray.detb)={vdd}
.ic v(xdut.xarray.crossed)=0 v(xdut.xarray.done)=0 v(xdut.xarray.done_b)={vdd} v(xdut.xarray.ended)={vdd}

* logic rail up, and the array idle
.ic v(xdut.vdds)={vdd}
.ic v(xdut.xarray.iso)=0 v(xdut.isob)={vdd} v(xdut.xarray.mlp)={vdd}

* Slot 0 and the four searches of the case end at 42.5 ns, and the run goes on 2.5 ns into
* the closing idle slot, where the last outputs and the stored bits are read. The whole state
* is set above, so the run starts from it without an operating point, which takes longer than
* the run itself on this many latches. The internal step is capped at 40 ps: with 100 ps steps
* the solver can settle a word-line edge on the other stable state of idle cells, which
* flipped 45 cells at ff_hot.
.tran 100p 45n 0 40p uic

.control
let words = vector(16)
let bits = vector(16)
* the supply current, match lines, outputs and every stored node, and nothing else
save vvdd#branch vdd_array xdut.xarray.mlc HIT ADDR_0 ADDR_1 ADDR_2 ADDR_3
* The array runs extracted, flat, so the net d1 of bit 3 of word 5 is xw5_x3_d1.
foreach w $&words
  save xdut.xarray.xw{$w}_ml MATCH_{$w}
  foreach b $&bits
    save xdut.xarray.xw{$w}_x{$b}_d1 xdut.xarray.xw{$w}_x{$b}_d2
  end
end
* ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices. Keep 7, so that the
* array is integrated as in the decks with the gate netlist.
set xtrtol=7
run
.endc

* wrong outputs and stored bits, and the margin of each search
.include macro_checks.spice

.control
print errors
if margins gt 0
  print margin
end

* energy from VDD per counted search, by phase: P0 holds the search-line swing, P1 the test
* charge of every line, P2 and P3 the sense and the lines' discharge by MLP
let q_p0 = 0
let q_p1 = 0
let q_p23 = 0
* test-charge window at the controllers, MLC's rise to its fall, for the fit of energy against it
let window = 0
let j = 0
foreach slot_start $&counted_at
  let start = $slot_start
  let p1 = start + 2.5e-9
  let p2 = start + 5e-9
  let p3 = start + 7.5e-9
  let next = start + 10e-9
  meas tran q_p0_{$&j} integ i(vvdd) from=$&start to=$&p1
  meas tran q_p1_{$&j} integ i(vvdd) from=$&p1 to=$&p2
  meas tran q_p23_{$&j} integ i(vvdd) from=$&p2 to=$&next
  let q_p0 = q_p0 + q_p0_{$&j}
  let q_p1 = q_p1 + q_p1_{$&j}
  let q_p23 = q_p23 + q_p23_{$&j}
  meas tran mlc_rise_{$&j} when v(xdut.xarray.mlc)=$&half rise=1 from=$&p1 to=$&p2
  meas tran mlc_fall_{$&j} when v(xdut.xarray.mlc)=$&half fall=1 from=$&p1 to=$&p3
  let window = window + mlc_fall_{$&j} - mlc_rise_{$&j}
  let j = j + 1
end
let per_search_p0 = -1e12*q_p0*vdd_level/j
let per_search_p1 = -1e12*q_p1*vdd_level/j
let per_search_p23 = -1e12*q_p23*vdd_level/j
let per_search = per_search_p0 + per_search_p1 + per_search_p23
let window = 1e9*window/j
* a figure of a run that got its bits wrong is not given, so its row fails
if errors eq 0
  print per_search per_search_p0 per_search_p1 per_search_p23 window
else
  echo energy: wrong bits in the run, so per_search is not given
end
.endc

.end
