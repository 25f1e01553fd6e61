Whole-macro search

* The macro on transistors runs the commands of tests/cases/search.txt at 100 MHz: two writes,
* five searches, an invalidate and a rewrite. Word 0 and the replica line are drawn and run
* extracted. scripts/deck.py writes the inputs' stimulus, the stored table and the expected
* results of that case into build/benches/search_case.spice (make all), and the checks below
* loop over them. The sequencer's RTL runs in Icarus.
*
* Timing: a slot is one command, four 2.5 ns cycles P0 to P3. The run starts in the last cycle
* of an idle slot 0, so the first clock edge, at 2.5 ns, registers the command of slot 1.
* Prints errors (wrong outputs and stored bits) and margin (mV, the lowest matched line minus
* the highest missing one at the MLC fall, over the searches).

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
.include ../build/benches/search_case.spice

* replica line discharged, window logic reset by MLP
.ic v(xdut.xarray.xrep_rml)=0 v(xdut.xarray.xrep_xctrl_g)={vdd} v(xdut.xarray.detb)={vdd}
.ic v(xdut.xarray.crossed)=0 v(xdut.xarray.done)=0 v(xdut.xarray.done_b)={vdd} v(xdut.xarray.ended)={vdd}

* logic rail up, and the array idle
.ic v(xdut.vdds)={vdd}
.ic v(xdut.xarray.iso)=0 v(xdut.isob)={vdd} v(xdut.xarray.mlp)={vdd}

* Slot 0 and the nine commands of the case end at 92.5 ns, and the run goes on 2.5 ns into
* the closing idle slot, where the last outputs and the stored bits are read. The whole state
* is set above, so the run starts from it without an operating point, which takes longer than
* the run itself on this many latches. The internal step is capped at 40 ps: with 100 ps steps
* the solver can settle a word-line edge on the other stable state of idle cells, which
* flipped 45 cells at ff_hot.
.tran 100p 95n 0 40p uic

.control
let words = vector(16)
let bits = vector(16)
* match lines, outputs and every stored node, and nothing else
save vdd_array xdut.xarray.mlc HIT ADDR_0 ADDR_1 ADDR_2 ADDR_3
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
.endc

.end
