Array write and search

.include ../build/netlists/tcam_array.spice

.param vdd=1.2
.param r_input=1k
* write_ns: the write cadence, ns a word; idle: how long the array is held idle after the case,
* s, and above 0 the run reads each rail's leakage
.param write_ns=1
.param idle=0
.csparam write_ns={write_ns}
.csparam idle={idle}

* feed each rail from its own source
vvdd vdd_array 0 {vdd}
vvddc vddc_array 0 {vdd}
vvsl vsl_array 0 {vdd}
vvddl vdd_logic 0 {vdd}
vvss vss 0 0

* hold SLEEP low and RST_N and WIN high
* These pins are driven straight from their sources. Behind a resistor, the first step of the
* uic run would start RST_N near 0 V and clamp the array.
vsleep SLEEP 0 0
vrst RST_N 0 {vdd}
vwin WIN 0 {vdd}

* place the array
xdut vdd_array vddc_array vsl_array vss SLEEP RST_N isob WIN KEY_0 KEY_1 KEY_2 KEY_3 KEY_4 KEY_5
+ KEY_6 KEY_7 KEY_8 KEY_9 KEY_10 KEY_11 KEY_12 KEY_13 KEY_14 KEY_15 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5
+ D1_6 D1_7 D1_8 D1_9 D1_10 D1_11 D1_12 D1_13 D1_14 D1_15 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D2_6 D2_7
+ D2_8 D2_9 D2_10 D2_11 D2_12 D2_13 D2_14 D2_15 WLI_0 WLI_1 WLI_2 WLI_3 WLI_4 WLI_5 WLI_6 WLI_7
+ WLI_8 WLI_9 WLI_10 WLI_11 WLI_12 WLI_13 WLI_14 WLI_15 SEI WEI MLPI MLCI LEI MLSO_0 MLSO_1 MLSO_2
+ MLSO_3 MLSO_4 MLSO_5 MLSO_6 MLSO_7 MLSO_8 MLSO_9 MLSO_10 MLSO_11 MLSO_12 MLSO_13 MLSO_14 MLSO_15
+ tcam_array

* load each MLSO with 50 um of wire and the sequencer's input gate
* Each output gets the cell that the sequencer's gate netlist puts on it. The gate's other
* inputs sit at their P3 levels, when the match register takes MLSO.
cmlso_0 MLSO_0 vss 10f
xload_0 load_0 MLSO_0 vss vss vdd_logic vss sg13g2_mux2_1
cmlso_1 MLSO_1 vss 10f
xload_1 load_1 MLSO_1 vss vdd_logic vss sg13g2_nor2_1
cmlso_2 MLSO_2 vss 10f
xload_2 load_2 MLSO_2 vss vdd_logic vss sg13g2_nor2_1
cmlso_3 MLSO_3 vss 10f
xload_3 load_3 MLSO_3 vss vss vdd_logic vss sg13g2_mux2_1
cmlso_4 MLSO_4 vss 10f
xload_4 load_4 MLSO_4 vss vss vdd_logic vss sg13g2_mux2_1
cmlso_5 MLSO_5 vss 10f
xload_5 load_5 MLSO_5 vss vdd_logic vss sg13g2_nor2_1
cmlso_6 MLSO_6 vss 10f
xload_6 load_6 MLSO_6 vss vdd_logic vss sg13g2_nor2_1
cmlso_7 MLSO_7 vss 10f
xload_7 load_7 MLSO_7 vss vss vdd_logic vss sg13g2_mux2_1
cmlso_8 MLSO_8 vss 10f
xload_8 load_8 MLSO_8 vss vss vdd_logic vss sg13g2_mux2_1
cmlso_9 MLSO_9 vss 10f
xload_9 load_9 MLSO_9 vss vdd_logic vss sg13g2_nor2_1
cmlso_10 MLSO_10 vss 10f
xload_10 load_10 MLSO_10 vss vdd_logic vss sg13g2_nor2_1
cmlso_11 MLSO_11 vss 10f
xload_11 load_11 MLSO_11 vss vss vdd_logic vss sg13g2_mux2_1
cmlso_12 MLSO_12 vss 10f
xload_12 load_12 MLSO_12 vss vss vdd_logic vss sg13g2_mux2_1
cmlso_13 MLSO_13 vss 10f
xload_13 load_13 MLSO_13 vss vdd_logic vss sg13g2_nor2_1
cmlso_14 MLSO_14 vss 10f
xload_14 load_14 MLSO_14 vss vss vdd_logic vss sg13g2_mux2_1
cmlso_15 MLSO_15 vss 10f
xload_15 load_15 MLSO_15 vss vss vdd_logic vss sg13g2_mux2_1

* drive the sequencer's lines and set the initial table
.include ../build/benches/array_case.spice

* The internal step is capped at 40 ps, as in the whole-macro decks. With 100 ps steps their
* solver settled idle cells on the other state at a word-line edge. The line below gives the run
* at the default write_ns and idle; the control block runs it for the given ones.
.tran 100p 58.5n 0 40p uic

.control
let words = vector(16)
* save the rail currents, outputs and stored nodes
save vvdd#branch vvddc#branch vvsl#branch vdd_array MLSO_0 MLSO_1 MLSO_2 MLSO_3 MLSO_4 MLSO_5 MLSO_6 MLSO_7 MLSO_8 MLSO_9 MLSO_10 MLSO_11 MLSO_12 MLSO_13 MLSO_14 MLSO_15 $stored_nodes
let tstop = end_at + idle
tran 100p $&tstop 0 40p uic

* find the decision level
meas tran vdd_level find v(vdd_array) at=1n
let half = vdd_level/2
define right(level, want) want*(level gt half) + (1 - want)*(level lt half)
let wrong = 0

* read MLSO at the edge that ends each search slot
let k = 0
foreach slot_start $&search_at
  let at = $slot_start + 10e-9
  let wrong = wrong + 1 - (length(want_{$&k}) eq 16)
  let want = want_{$&k}
  foreach w $&words
    meas tran mlso_{$&k}_{$w} find v(MLSO_{$w}) at=$&at
    let wrong = wrong + 1 - right(mlso_{$&k}_{$w}, want[$w])
  end
  let k = k + 1
end

* read every stored node at the end
let n = 0
foreach node $stored_nodes
  meas tran stored_{$&n} find v($node) at=$&stored_at
  let wrong = wrong + 1 - right(stored_{$&n}, stored_want[n])
  let n = n + 1
end
let wrong = wrong + (n ne 512) + (length(stored_want) ne 512)
print wrong

* take each rail's energy per search over the search slots after the first, in which SE rises
* after the writes and one line of every column charges
let searches = length(search_at) - 1
let from = search_at[1]
let to = search_at[searches] + 10e-9
meas tran q_vdd integ i(vvdd) from=$&from to=$&to
meas tran q_vddc integ i(vvddc) from=$&from to=$&to
meas tran q_vsl integ i(vvsl) from=$&from to=$&to
let e_vdd = -1e12*q_vdd*vdd_level/searches
let e_vddc = -1e12*q_vddc*vdd_level/searches
let e_vsl = -1e12*q_vsl*vdd_level/searches
if wrong eq 0
  print e_vdd e_vddc e_vsl
else
  echo array: wrong bits in the run, so no energy is given
end

* each rail's leakage in the idle time after the case: its first 20 ns, and its last two quarters,
* of which the last gives the figure and the one before shows how far it has settled
if idle > 0
  let end_case = end_at
  foreach rail vdd vddc vsl
    let t2 = end_case + 20e-9
    meas tran first_{$rail} avg i(v{$rail}) from=$&end_case to=$&t2
    let t1 = end_case + 0.5*idle
    let t2 = end_case + 0.75*idle
    meas tran third_{$rail} avg i(v{$rail}) from=$&t1 to=$&t2
    let t1 = end_case + 0.75*idle
    let t2 = end_case + idle
    meas tran last_{$rail} avg i(v{$rail}) from=$&t1 to=$&t2
    let leak_{$rail}_na = -1e9*last_{$rail}
    let first_{$rail}_na = -1e9*first_{$rail}
    let third_{$rail}_na = -1e9*third_{$rail}
    print leak_{$rail}_na first_{$rail}_na third_{$rail}_na
  end
end
.endc

.end
