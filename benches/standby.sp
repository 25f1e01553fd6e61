Standby current

* The macro on transistors, with the sequencer's gate netlist behind the sleep header, sleeps
* for 40 ns with the clock stopped, RST_N low and the logic's rail empty, wakes when SLEEP falls,
* and leaves reset at 70 ns. It must then find the table that it kept through the sleep: one
* search (tests/cases/standby.txt) in which word 13 alone matches. Word 0 and the replica line
* are drawn and run extracted. scripts/deck.py writes the inputs' stimulus, the stored table and
* the expected results of that case into build/benches/standby_case.spice, and the flops' state
* into build/benches/standby_state.spice (make all).
*
* Timing: slot 0 starts as RST_N rises at 70 ns, and the search is registered at 80 ns.
* Prints errors and margin (mV) as the search bench does, with the clamp and the wake among the
* checks, and, only if errors is 0, idd_vdd, idd_vddl and idd (uA asleep), t_wake (ns from
* SLEEP falling to the rail within 2% of VDDL) and wake_peak (mA from VDDL during the wake).

.include ../spice/tcam_word.spice
.include ../build/netlists/tcam_word_schematic.spice
.include ../spice/tcam_replica.spice
.include ../spice/tcam_array.spice
.include ../spice/tcam16x16.spice

* sequencer on transistors, for the logic's leakage and wake current, with its flops' state
.include ../build/netlists/tcam_seq.spice
.include ../build/benches/standby_state.spice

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

* clock, 400 MHz with 80 ps edges, stopped through the sleep and the wake until the first
* cycle of slot 0 ends
vclk s_clk 0 pulse(0 {vdd} 72.46n 80p 80p 1.17n 2.5n)
rclk s_clk CLK 50

* sleep and reset
* Both pins are driven straight from their sources. Behind a resistor, the first step of
* the uic run pulls a pin to about half the supply, which would clear the flops' state.
* The macro sleeps with RST_N low, wakes when SLEEP falls, and leaves reset after t_wake.
vsleep SLEEP 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vrst RST_N 0 pwl(0 0 69.9n 0 70n {vdd})

* test-charge window: 1 ends it at the replica's crossing, 0 keeps the whole of P1
.param win=1
vwin WIN 0 {win*vdd}

* OP, DATA, CARE and WORD from their PWL sources, each level set up in the middle of the slot
* before its own; the stored table; the expected results
.include ../build/benches/standby_case.spice

* replica line discharged, window logic reset by MLP
.ic v(xdut.xarray.xrep_rml)=0 v(xdut.xarray.xrep_xctrl_g)={vdd} v(xdut.xarray.detb)={vdd}
.ic v(xdut.xarray.crossed)=0 v(xdut.xarray.done)=0 v(xdut.xarray.done_b)={vdd} v(xdut.xarray.ended)={vdd}

* logic rail empty, as after a long sleep, and the array isolated
.ic v(xdut.vdds)=0
.ic v(xdut.xarray.iso)={vdd} v(xdut.isob)=0 v(xdut.xarray.mlp)={vdd}

* The sleep, the wake, slot 0 and the search end at 90 ns, and the run goes on 2.5 ns into
* the closing idle slot, where the last outputs and the stored bits are read. The whole state
* is set above, so the run starts from it without an operating point, which takes longer than
* the run itself on this many latches. The internal step is capped at 40 ps: with 100 ps steps
* the solver can settle a word-line edge on the other stable state of idle cells, which
* flipped 45 cells at ff_hot.
.tran 100p 92.5n 0 40p uic

.control
let words = vector(16)
let bits = vector(16)
* both supply currents, the switched rail and the array's lines, match lines, outputs and
* every stored node, and nothing else
save vvdd#branch vvddl#branch xdut.vdds xdut.xarray.we xdut.xarray.se xdut.xarray.mlc
save xdut.xarray.le xdut.xarray.mlp vdd_array HIT ADDR_0 ADDR_1 ADDR_2 ADDR_3
* The array runs extracted, flat, so the net d1 of bit 3 of word 5 is xw5_x3_d1.
foreach w $&words
  save xdut.xarray.wl_{$w} xdut.xarray.xw{$w}_ml MATCH_{$w}
  foreach b $&bits
    save xdut.xarray.xw{$w}_x{$b}_d1 xdut.xarray.xw{$w}_x{$b}_d2
  end
end
run
.endc

* wrong outputs and stored bits, and the margin of each search
.include macro_checks.spice

.control
* sleep current, settled over the last 20 ns of the sleep
* The logic's rail starts empty, so the header holds off the whole supply and the VDDL
* figure is an upper bound of the settled one.
meas tran i_vdd avg i(vvdd) from=20n to=40n
meas tran i_vddl avg i(vvddl) from=20n to=40n
let idd_vdd = -1e6*i_vdd
let idd_vddl = -1e6*i_vddl
let idd = idd_vdd + idd_vddl
* wake: peak current from VDDL, and the rail within 2% of VDDL before RST_N rises at 70 ns
meas tran i_wake min i(vvddl) from=40n to=70n
let wake_peak = -1e3*i_wake
let rail_good = 0.98*vdd_level
meas tran t_rail when v(xdut.vdds)=$&rail_good cross=1 from=40n
let t_wake = 1e9*t_rail - 40
let errors = errors + 1
let errors = errors - (t_wake le 30)
* clamp: no array line may leave its idle level before the reset is released
foreach w $&words
  meas tran top_wl_{$w} max v(xdut.xarray.wl_{$w}) from=1n to=70n
  let errors = errors + 1
  let errors = errors - (top_wl_{$w} le 0.1*vdd_level)
end
foreach line we se mlc le
  meas tran top_{$line} max v(xdut.xarray.{$line}) from=1n to=70n
  let errors = errors + 1
  let errors = errors - (top_{$line} le 0.1*vdd_level)
end
meas tran bottom_mlp min v(xdut.xarray.mlp) from=1n to=70n
let errors = errors + 1
let errors = errors - (bottom_mlp ge 0.9*vdd_level)

print errors
if margins gt 0
  print margin
end
* a figure of a run that got its bits wrong, or released its clamp, is not given
if errors eq 0
  print idd_vdd idd_vddl idd t_wake wake_peak
else
  echo standby: wrong bits or a released clamp in the run, so idd is not given
end
.endc

.end
