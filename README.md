# Davlo

Davlo is a 16-word by 16-bit ternary CAM macro for the always-on sensor hub of a wearable. It matches packed sensor-event codes against stored wake rules, so that the application core can sleep. It is built on IHP SG13G2 with sg13_lv transistors, for a supply of 1.08 to 1.32 V over -20 to 85 C, and returns the 4-bit address of the lowest matching word at 100 MHz.

The match lines use selective charging. Every line is pre-discharged and then test-charged by its seven-transistor controller, and only the lines that cross the controller's inverter threshold keep charging. A line that misses stops and is discharged by its own conducting compare stack. A replica line that always matches times the test-charge window, which ends as soon as the replica has crossed its detector's threshold. The fifteen missing lines of a search therefore draw their chargers' current for about 1.45 ns at the typical corner (the `energy` bench in the `.ci/run` of e49537d) in place of the whole 2.5 ns phase. Search lines are driven straight from the key, with no precharge phase, so only the key bits that change between searches toggle.

```
        DATA CARE WORD OP   CLK  RST_N          SLEEP
               |             |      |             |
       +-------v-------------v------v--+    +-----v------+
       | tcam_seq (kit cells, on VDDS) |<---| tcam_sleep |<--- VDDL
       |  slot counter, command and    |    | header and |
       |  data register, write codes,  |    | MIM decap  |
       |  match register, encoder      |    +------------+
       +--+------+-----+-----+--+----+-+---> MATCH ADDR, READY HIT (clamped)
      KEY D1,D2 SE,WE  WL   MLP MLCI LE  ^ MLSO[15:0]
          |      |     |     |   |    |  |
          |      |     |     | +-v----+-+|     WIN
          |      |     |     | | window |<------
          |      |     |     | | latch  |<-- DETB
          |      |     |     | +---+----+|   |
          |      |     |     |    MLC    |   |   edge gates on VDD, clamped while
          |      |     |     |     |     |   |   SLEEP is high or RST_N is low
   +------v------v--+  |     |     |     |   |
   | tcam_sldrv x16 |  |     |     |     |   |
   | tcam_wrdrv x16 |  |     |     |     |   |
   +--+----------+--+  |     |     |     |   |
   SL,SLB    BL1,BL2   |     |     |     |   |
   +--v----------v-----v-----v-----v-----+---+---+
   | 16 x tcam_word: 16 x tcam_cell on ML,       |
   |                 tcam_mlctrl, tcam_mlsa      |
   | tcam_replica:   16 x tcam_rcell on RML,     |
   |                 tcam_rctrl, DETB            |
   +---------------------------------------------+
```

The [datasheet](doc/datasheet.md) gives the pins, the timing, the host's rules, every row of the specification with its worst and typical figure and its source, and the area. [Run history](doc/runs.md) holds the figures of each run by corner, the comparisons between runs and the run time of each bench.

## Results

In the `.ci/run` of commit e49537d on a clean clone, 2026-12-23, `signoff run` ended with `SIGNOFF PASS` on all four configurations (`tcam`, `tcam_array`, `tcam_word` and `tcam_replica`), and every planted fault was caught. Every binding row of the specification is met, and so are both stretch rows. Every figure in the table below is from that run. The whole-macro benches (`search`, `energy`, `standby`) run the whole array extracted from its layout; the critical row and the race model run two drawn words and the drawn replica, extracted, with the drawn array's wire loads on the lines that they share.

| Row of the specification | Limit | Worst figure | Source |
|---|---|---|---|
| Correct address at 100 MHz, typical and every corner | 0 wrong bits | 0 at every corner | extracted array |
| Sensing margin at the end of test-charge, 1.08 V | at least 200 mV | 638.9 mV (ff_hot, 85 C) | two extracted words |
| Wrong decisions in 100 mismatch samples, ss_cold, -20 and 85 C | 0 | 0 in 200 | schematic words |
| Sense failure rate per line per search, 1.08 V | at most 1e-6 | 1.4e-34 (ss_cold, 85 C) | race model |
| Model margin against the transistors, tt | at most 25 mV | 7.0 mV | race model |
| Search energy, tt, 1.2 V | at most 4 pJ (stretch 2.5 pJ) | 2.33 pJ | extracted array |
| Standby current, ff_hot | at most 2 uA | 1.31 uA | extracted array |
| Correct function at 1.0 V, stretch | 0 wrong bits | 0 | extracted array |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | RTL and gate netlist in Icarus |
| Sequencer through the stock flow | 0 violations, slack at least 0 | 0, +0.169 ns slow, +0.114 ns fast | routed layout |

The project's own rows held the switched rail's drop (1.14%, at most 2%) and droop (4.02%, at most 5%) at ss_cold, the wake's peak current (6.30 mA, at most 10 mA) at ff_hot, and the array bench's wrong bits (0) at tt in the same run. Nothing stands in `signoff/pending`, which CI prints.

The drawn array's wiring moved the figures from those of the earlier runs, whose array had estimated wire loads: the search energy rose from 1.87 to 2.33 pJ and the window at tt from 1.21 to 1.45 ns, since MLP, MLC and LE carry three to four times the wire that was estimated and the window latch's gates drive 3 to 6 fF each ([Run history](doc/runs.md), Drawn array). At ss_cold the window is now ended by the end of P1 and no longer by the replica.

### Energy and leakage by rail

The array bench splits the array's energy and leakage by rail: VDD (the controllers, sense amplifiers, word-line, phase and window gates, the write drivers and the search-line drivers' inputs), VDDC (the two latches of each of the 256 cells, and the replica's cells) and VSL (the sixteen search-line drivers' output stages). The searches are those of the array bench, of which one or two key bits change between searches, so its total is below the `energy` bench's.

| Energy per search (pJ), three searches after the first | VDD | VDDC | VSL | Run |
|---|---|---|---|---|
| tt, 1.2 V | 1.868 | 0.0008 | 0.065 | `.ci/run` of e49537d |
| ss_cold, 1.08 V, 2 ns a write | 1.553 | 0.0004 | 0.050 | `make array-corners` on 3ba0a36 |
| ff_hot, 1.32 V | 2.193 | 0.010 | 0.083 | `make array-corners` on 3ba0a36 |

| Leakage at ff_hot, 1.32 V, 85 C (nA) | VDD | VDDC | VSL | All |
|---|---|---|---|---|
| 150 to 200 ns after the case, settled | 361.9 | 681.6 | 43.6 | 1,087 |
| 100 to 150 ns after the case | 362.0 | 687.6 | 43.5 | 1,093 |
| First 20 ns after the case | 8,165 | 2,046 | 292 | 10,503 |

The ss_cold and ff_hot rows are the two commands of `make array-corners`, each run once on the sources of 3ba0a36; the leakage is from the ff_hot one, with the array idle for 200 ns (MLP high, every other line low). A 20 ns window just after the last search reads about ten times the settled figure, mostly from VDD, and most of that is the switching that ends the last slot: in a separate run at ff_hot with 40 ns of idle time and the rail currents written out, VDD drew 38 uA on average from 0.5 to 1.5 ns after the case, 0.92 uA from 1.5 to 3.5 ns, 0.44 uA from 6.5 to 11.5 ns and 0.37 uA from 31.5 to 40 ns, while VDDC fell from 0.73 to 0.71 uA. Of the settled 1.09 uA, the 512 latches draw 63% on VDDC. The `standby` row reads 1.18 uA from VDD over 20 to 40 ns of sleep, an upper bound since that current is still falling, against the array's settled 1.09 uA and the macro's status gates outside it.

## Using it

You need the tools on the `chip` machine (ngspice, xschem, Yosys, Icarus Verilog 13, KLayout, the OpenROAD flow under `$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3, and `signoff`, the machine's sign-off command. `PYTHON_EXE` must name a Python with the `klayout` module.

| Command | What it does |
|---|---|
| `make all` | Netlists the eight leaf cells from `xschem/`, draws and extracts the word, the replica line and the array, synthesises `rtl/tcam_seq.sv` onto the kit's cells and converts it to SPICE, compiles the RTL for cosimulation, and writes the tables of the whole-macro benches into `build/benches/` |
| `make word` | Draws the word into `build/layout/`, renders `doc/tcam_word.png`, extracts it and writes the schematic word with its extracted match-line wiring |
| `make replica` | Draws the replica line, writes its schematic for LVS and extracts it |
| `make array` | Draws the array into `build/layout/`, renders `doc/tcam_array.png`, writes its schematic for LVS and extracts it |
| `make search` | The main job, the whole macro searched at tt with the array on transistors |
| `make test` | The project's own tests, after installing the Python packages that they import from `requirements.txt` |
| `make logic` | The sequencer's bench and reset test |
| `make flow` | The sequencer's place and route |
| `make array-corners` | The array bench at ss_cold, and at ff_hot with each rail's leakage after 200 ns idle, outside CI |
| `make crossings` | The shortest bench of each block at the corner crossings, outside CI (see [Corner crossings](doc/crossings.md)) |

The word, replica, array and macro netlists above the leaf cells are hand-written in `spice/`. `signoff run signoff/tcam.toml` signs off one configuration, planted faults included. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list. While you work, run one bench at one corner with `signoff sim signoff/tcam.toml BENCH --corner tt`. It also runs the bench at the `at` points of every row that reads it. Add `--samples 0` for `critical`, or it runs the 200 mismatch samples as well.

`.ci/run` is what CI runs. It checks for the tools, installs the Python packages, builds everything from a clean clone with `make clean` and `make all`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, runs `make test`, and prints its wall time and core count. It exits non-zero if any sign-off run or the tests fail.

The datasheet plots are made by `doc/plots.py` from the run folders of a `signoff run` (it needs matplotlib, from `doc/requirements.txt`):

    python3 doc/plots.py --window build/signoff/tcam/spec/race_model/ss_cold_temp_85_vdd_1.08 \
        --values build/signoff/tcam/spec/values.csv --energy build/signoff/tcam/spec/energy/tt/run.log \
        --energy-whole build/signoff/tcam.sim.energy/spec/energy/tt_win_0.0/run.log --label "..."

## Benches

| Bench | What it judges | Where it runs |
|---|---|---|
| `search` | Wrong stored, match and address bits of the whole macro at 100 MHz over five searches, three writes and an invalidate (`search_typical`, `search_corners`, `search_1v0`) | `signoff/tcam.toml` |
| `critical` | Sensing margin of two drawn words, decisions of two schematic words in mismatch, and the window's slack (`margin_1v08`, `mismatch_1v08`, `margin_schematic_1v08`, `margin_full_phase_1v08`) | `signoff/tcam.toml` |
| `energy` | Energy per search from VDD, by phase (`search_energy`, `search_energy_stretch`) | `signoff/tcam.toml` |
| `standby` | Sleep current from VDD and VDDL, the wake, and every array line held idle until the reset is released (`standby_current`, `wake_peak`) | `signoff/tcam.toml` |
| `sleep_rail` | Drop and droop of the switched rail at 400 MHz (`rail_drop`, `rail_droop`) | `signoff/tcam.toml`, `make crossings` |
| `race_model` | Failure rate per line per search and the model's margin against the transistors (`fail_rate_1v08`, `model_agreement`) | `signoff/tcam.toml` |
| `logic` | The sequencer's bench and reset test (`logic_bench`, `logic_reset`) | `signoff/tcam.toml`, `make logic` |
| `flow` | Routing violations and slack of the sequencer (`flow_routed`, `flow_slack_slow`, `flow_slack_fast`) | `signoff/tcam.toml`, `make flow` |
| `word` | Crossing time and decision of the drawn word's matched line (`cross_time`, `match_decision`) | `signoff/tcam_word.toml` |
| `replica` | Detector time of the drawn replica line (`det_time`) | `signoff/tcam_replica.toml` |
| `array` | The drawn array alone, extracted: sixteen writes at 1 ns a word and four searches at 100 MHz, with each rail's search energy (`array_wrong`) | `signoff/tcam_array.toml`, `make array-corners` |
| `sleep_wake`, `write` | The sleep header through a wake, and one column of write drivers and cells | `make crossings` |

The three whole-macro benches are plain decks. What follows from each case file in `tests/cases/` is written by `scripts/deck.py` into `build/benches/KIND_case.spice`, which the deck includes: the command sources, the initial conditions of the stored table, and the expected results as vectors. The checks in `benches/macro_checks.spice` loop over that table, reading each search's match lines and outputs and the 512 stored nodes at the end, and each counts in `errors` until it passes, so an entry of the wrong length or a node that cannot be read counts too. `make test` checks that each bench and its include agree. Every deck starts from initial conditions on its storage nodes, without an operating point. SLEEP and RST_N are driven straight from their sources, because the first step of a `uic` run pulls a pin behind a resistor to about half the supply. The standby deck takes its sleep current with the logic's rail empty and while the VDD current is still falling, so both parts are upper bounds.

Instance lines with more than 99 nodes carry their supplies first, because ngspice 45 can read a later node as a parameter of the same name (`VDD` against `vdd`). `scripts/netlist_nodes.py` finds such nodes, and `make test` runs it on every netlist and deck and checks every pin of the hand-written array and macro against its net.

### Array bench

`benches/array.sp` runs the extracted array on its own. Each line that the sequencer drives (SEI, WEI, MLPI, MLCI, LEI, WLI, KEY, D1 and D2) comes from a PWL source through 1 kOhm with 100 ps edges, and SLEEP, RST_N and WIN are held by their sources. VDD, VDDC and VSL each have a source of their own, so the bench gives each rail's energy. Each MLSO carries 10 fF of wire and the gate that the sequencer's gate netlist puts on it (`sg13g2_mux2_1` or `sg13g2_nor2_1`).

The case (`tests/cases/array.txt`) writes a different word into each of the sixteen addresses and then searches four times in full 10 ns slots. Every word misses the key 1010010111000011 in exactly one bit, each in a different position, so that key misses all sixteen words by one bit, and the key with the bit of word 0, 9 or 15 flipped matches that word alone. Words 6 and 11 hold the never-match state in their missing bit, and all words but 0 and 8 hold x bits. Every latch starts at the opposite level of what its write stores, so each of the 512 stored nodes must flip. The bench writes one word a nanosecond: the D codes change at the start of it, the word line rises 0.25 ns later for 0.5 ns, and the codes hold 0.25 ns after it falls. WE rises 0.5 ns ahead of the first codes, since its gate drives all sixteen write drivers. In runs of the writes alone on the schematic array, every bit was written at 0.45 ns a word at tt and none at 0.4 ns; at ss_cold 0.7 ns worked and 0.6 ns failed, and at ff_hot 0.4 ns still worked. The searches switch each line at the sequencer's delay after its clock edge at tt (see Cosimulation).

`wrong` counts every MLSO on the wrong side of VDD/2 at the edge that ends its slot, and every stored node on the wrong side at the end; a node that cannot be read counts too. The energy of each rail is its source's charge over the three search slots after the first, times VDD, per search; the first slot is left out because SE rises in it after the writes and one line of every column charges. `scripts/array_deck.py --flat` writes `build/benches/array_case.spice` from the case: the PWL sources, the latches' initial levels, the expected decisions and stored levels, and the 512 stored nodes under their extracted names.

With `idle` set (`--at idle=200e-9`) the bench then holds the array idle, with MLP high and every other line low, and prints each rail's average current over the last quarter of the idle time (`leak_vdd_na`, `leak_vddc_na`, `leak_vsl_na`), over the quarter before it and over the first 20 ns. `make array-corners` runs the bench at ss_cold, and at ff_hot with 200 ns of idle time.

## Test-charge window

MLC rises only once MLP has fallen, so no line is charged while it is still held low. With WIN high, the window then ends as soon as the replica line has crossed its detector's threshold. The replica is a seventeenth row on the search lines and bitlines whose compare stacks never conduct, while the key turns on one search device in every column, so it loads its line like an all-care matched word whatever the key. It has the words' charger (M2, 0.45 by 0.3 um) and pre-discharge device, and a detector twice the controllers' inverter in W and in L, which halves the detector's threshold spread. When the replica crosses, DETB falls and sets the window latch, which the next MLP resets. The latch ends MLC for every controller, and the fall of MLC turns the replica's own charger off. MLCI from the sequencer still ends the window at the end of P1, so a replica that never crosses leaves the whole phase, and a replica that drops back cannot reopen MLC.

| Node | Gate | Function |
|---|---|---|
| `crossed` | `sg13g2_nor2b_1` (DETB, WIN) | High once the replica has crossed, with WIN high |
| `done`, `done_b` | two `sg13g2_nor2_1` | Latch, set by `crossed`, reset by MLP |
| `ended` | `sg13g2_nand3_1` (MLCI, ISOB, `done_b`) | Low while the window may stay open |
| `mlc` | `sg13g2_nor2_2` (MLP, `ended`) | MLC, high only after MLP has fallen |

With WIN low the window is the whole of P1, less the delay of that gate after MLP falls. That mode stays selectable, and the project row `margin_full_phase_1v08` holds its margin at the ten corner and temperature points, without mismatch runs. The replica then charges to VDD in every search, an estimated 0.1 pJ.

The window must end late enough for the slowest matched line of a die. The slack needed is 4.75 sigma of a line's crossing time plus 3 sigma of the replica's, taken linearly because the replica is one draw per die and its error is common to every line. The race model computes both spreads at every corner. The critical row measures `window` from MLC rising to MLC falling at the controllers, and `slack` from the drawn matched line crossing its controllers' static threshold to the MLC fall. The drawn replica times both in the same run, so the slack contains the systematic difference between the replica and the lines. In the `.ci/run` of e49537d, with the drawn array's wire loads, the window gave 4.1 to 5.9 times the slack needed at every point at 1.08 V (2.7 to 3.3 times in the `.ci/run` of 5ce0a72, with estimated loads). The search energy is under the stretch bar with it.

At ss_cold the replica no longer ends the window. With the drawn array's loads on MLC and on the window latch's nets, MLC falls at the same instant with WIN high as with WIN low (within 1 ps in the critical row at 1.08 V, -20 and 85 C, in the `.ci/run` of e49537d), so the end of P1, through MLCI, ends it, 2.02 to 2.03 ns after MLC rises. At the other corners the replica still ends it, 0.2 to 0.8 ns before the end of P1 would. The window's gates and the MLC gate were sized against estimated loads; their sizing for the drawn ones belongs with the window's trim to its slack. How MLC and LE stood at ss_cold before, when the replica ended the window 0.2 to 0.3 ns into P2, is in [Run history](doc/runs.md), Test-charge window.

## Sleep, wake and power-up

The sequencer runs on VDDS, a rail switched from VDDL by `tcam_sleep`: a 300 um long-L header PMOS, a 20 um trickle device that turns on first, and 14.7 pF of MIM capacitance on the rail. The array, its drivers, controllers and sense latches stay on VDD and keep the table. Kit gates on VDD clamp the array idle (MLP high, every other phase line, enable and word line low) while SLEEP is high or RST_N is low, so the flops can come up in any state without reaching the array. The host's rules for sleep, wake, power-up and a reset during a write are in the datasheet.

| Wake figure (`standby` bench, ff_hot in the `.ci/run` of 5ce0a72, ss_cold in one `signoff sim` run at that corner on c1f5a43, before the replica) | ss_cold | ff_hot |
|---|---|---|
| Rail within 2% of VDDL after SLEEP falls | 20.1 ns | 9.1 ns |
| Peak current from VDDL | 2.73 mA | 6.30 mA |

The header, the rail and the logic have not changed since c1f5a43, and the window logic and the replica sit on VDD. The host's 30 ns wait (t_wake) leaves about 9 ns of room after the main header is fully on at ss_cold (21.1 ns after SLEEP falls in the header's own wake bench, see [Corner crossings](doc/crossings.md)). While the sequencer runs at 400 MHz, its current pulls the switched rail below VDDL. The `sleep_rail` bench runs the gate netlist behind the header at ss_cold, where `rail_drop` holds the average drop over twelve cycles to 2% of VDDL and `rail_droop` the deepest point to 5%. The `.ci/run` of 5ce0a72 printed 1.14% and 4.02%, with 0.75 mA on average and 2.63 mA at the peak from VDDL. The whole-macro `search` does not show the drop, because its sequencer runs in Icarus and draws nothing from the rail.

## Race model

The race model (`model/race.py`, run by `model/race_model.py` as the `race_model` bench) predicts each line's level at the end of the window and its chance of deciding wrong. A line follows C(V) dV/dt = I_ch(V) - I_stack(V), which the model integrates over the window by fourth-order Runge-Kutta for a matched line and for a line that misses by one bit. Each line is judged against its controllers' static threshold V_M, and the failure rate per line per search is the worse of the two. Every quantity comes from plain decks in `benches/race/`, run on the drawn rows, extracted, at the same corner.

| Deck | What it measures |
|---|---|
| `lines.sp` | Each line's net current I(V) by a DC sweep, and C(V) from a ramp over 2 ns, for the matched word, the word missing in bit 7 and the replica. Tied copies of the controllers' inverter and the replica's detector give V_M and the detector's threshold |
| `noise.sp` | `.noise` of the missing line settled against its charger, on the default solver, since KLU gives wrong noise |
| `window.sp` | The model's own critical row, which gives the window at each controller, each line's level when the window opens, and the transistors' margin |

The spread of each line's distance from V_M takes every term that the kit draws per device: the threshold shift, the mobility factor, and the width and length offsets of 4 nm and 2 nm. `lines.sp` moves each term of the charger, the inverter, the missing stack, the replica's charger and its detector by one sigma in turn with `alter` and sweeps again, and the terms are summed in root-sum-square. The matched word's sixteen off stacks stay at nominal, as do M1 and M5 to M7, which only time the edges, and the sense amplifier, which decides a line at full swing. ngspice's devices are silent in transient, so the noise is an estimate from `.noise` and is printed as `noise_estimate`. Where the replica ends the window, the lines are judged with the replica 3 sigma early, and `dice_over_limit` gives the share of dice whose replica is early enough to put a line over 1e-6. Its search stops at 8 sigma, so a figure of 6.2e-16 is the bound Q(8).

On transistors the matched line spreads more than the model gives, because the window also moves with the replica's other devices, the window latch, the MLC gate and the sequencer's flops. The failure rate therefore scales the matched line's modelled sigma at every corner by 1.418, the larger ratio of measured to modelled spread in the 100-sample critical runs at ss_cold in the `.ci/run` of 02ff6c6. The scale must be measured again when the window or the lines change. In the `.ci/run` of e49537d, where MLCI ends the window at ss_cold, the ratio was 1.08 at -20 C and 1.11 at 85 C (19.3 and 21.5 mV measured against 17.8 and 19.3 mV modelled), so the scale of 1.418 stands as a bound. The model also leaves out the fall of MLC, which couples into the line through 0.23 fF of drawn wiring and the controller's gate, a few millivolts at the instant of the measure, and takes Q(V) at nominal for every mismatch term.

## Sequencer

### Logic bench

`make logic` runs the sequencer's own bench, which is also the `logic` bench of `signoff/tcam.toml`, a command with no corner. It simulates `rtl/tcam_seq.sv` and the gate netlist in Icarus Verilog, and prints `failures`, the failed checks of the cocotb bench, and `unknown_outputs`, the unknown output bits of the reset test. It refuses an Icarus older than 13, because under Icarus 12 every output of the gate netlist stayed unknown.

The cocotb bench (`benches/logic/tcam_seq_bench.py`) drives the inputs as the host would and closes the loop through a Python model of the array, against the reference in `scripts/tcam_ref.py`. At every falling clock edge it checks MATCH, HIT and ADDR, READY and the enables, the phase lines (MLC never with MLP, LE never with either), the word lines, and KEY, D1 and D2. Its cases are `whole_macro`, `priority`, `none_and_all`, `one_bit_misses`, `invalidate_and_rewrite`, `back_to_back`, `reset_in_write`, `random_sequence` (3,000 random commands from a fixed seed) and `sleep_and_wake`. In `sleep_and_wake` the logic's rail goes off with RST_N low and every flop is made unknown, each kit flop through its timing notifier, because a deposit cannot reach the state inside the cell's primitive. The case runs last, because its deposits changed the count of checks, though no result, of a case that followed it.

The reset test (`benches/logic/tcam_seq_reset.sv`) counts the unknown output bits in reset and over the slots that follow, with every input unknown. Each bit is tested with `^bit === 1'bx`, because `$isunknown` gives wrong answers in Icarus 13. Note that the RTL lowers MLP and raises MLC at the same clock edge, so this bench cannot show which moves first. At the array MLC comes from a NOR gate with MLP at one input, so it cannot rise before MLP has fallen.

### Cosimulation

The `search` and `energy` decks run `rtl/tcam_seq.sv`, unchanged, in Icarus through ngspice's `d_cosim`. `spice/tcam_seq_cosim.spice` holds a subcircuit `tcam_seq` with the ports of the gate netlist, with ADC bridges at VDD/2 on the 56 inputs and DAC bridges with 90 ps edges on the 91 outputs, so it draws nothing from the switched rail. `spice/tcam_seq_cosim.sv` delays each output to lag the clock by the gate netlist's delay at tt, at every corner. The `standby` deck and the block benches keep the gate netlist. The sequencer is not a library cell of `signoff/tcam.toml`, because signoff would then put its gate netlist in place of the cosimulated one. ngspice cuts `trtol` from 7 to 1 in a deck with XSPICE devices, so the two decks set `xtrtol=7`. The `d_cosim` delay must stay above the decks' 40 ps step cap (see [Design failures](doc/failures.md), Sequencer in cosimulation).

### Place and route

`make flow` takes the sequencer through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform `ihp-sg13g2`) to a routed, filled and extracted layout, on two threads, into `build/flow/`. `flow/run.py` prints `violations` (detailed-route DRC errors, antenna violators and the final report's slew, capacitance and fanout violators), `slack_slow` (1.08 V, 125 C) and `slack_fast` (1.32 V, -40 C), and exits non-zero with no figure when the flow fails or a report cannot be read. Timing is taken after routing on the flow's own extraction, with a derate of 0.95 early and 1.05 late, and `flow/corner_slack.tcl` reports each corner's setup and hold apart and checks them against the flow's own worst slack. Note that the flow synthesises the RTL itself, so its netlist is not the gate netlist that the whole-macro benches simulate. The clock is `CLK` at 400 MHz (2.5 ns), and the host is taken to run on the same clock edge. No register in the array takes the sequencer's lines, so they get the same output budget as the host's.

| Ports | Constraint | Reason |
|---|---|---|
| Every input, `CLK` included | driven by `sg13g2_buf_1` | The host's registers and clock buffer and the sense latches' output stages are taken as unit-drive cells |
| `RST_N`, `OP`, `DATA`, `CARE`, `WORD` | input delay 0.2 to 0.75 ns | The host launches commands on the same edge. `RST_N` is timed too, although the host releases it with the clock stopped |
| `MLSO` | input delay 0.2 to 1.25 ns | The sense latches settle in P2 behind `LE` and its edge gate, and hold through P3. Half the period is budgeted for them |
| `READY`, `MATCH`, `HIT`, `ADDR` | output delay 0.5 ns | A fifth of the period for the host's setup time and wire |
| `KEY`, `D1`, `D2`, `WL`, `WE`, `SE`, `MLP`, `MLC`, `LE` | output delay 0.5 ns | A fifth of the period for the edge gates and the drivers behind them |
| Every output | load 15 fF | 50 um of wire (10 fF, as in the macro netlist) and one kit gate input |

The routing tracks are put on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5), with 30% of every layer reserved, because the platform's tracks miss the grid and have been seen to triple the routing time. The clock tree uses clusters of at most 8 sinks and a buffer every 50 um, because the library limits every cell to a fanout of 8. The fill uses no decap cells, since they break the Metal1 spacing rule M1.b.

The flow times the cells at 1.08 V, while the switched rail sits 1.14% below VDDL on average and dips up to 4.02% below it at the clock edges (`sleep_rail` in the `.ci/run` of 5ce0a72). The 5% late derate stands in part for that difference, and no timing run at the lower rail was made.

## Planted faults

`signoff run` applies each planted fault to a copy of the project and reruns the item that it names, and counts the fault caught only when that item fails. All five were caught in the `.ci/run` of e49537d. The charger fault changes the schematic and the layout script alike, as a sizing slip in the controller would, so the word's LVS still matches and its extraction keeps the schematic's net names.

| Fault | Patch | Configuration and item |
|---|---|---|
| The charging controller's PMOS M2 is drawn and netlisted at the minimum length of 0.13 um in place of 0.3 um. The charger gives about twice its current, and a line that misses by one bit settles above the controller's threshold | `tests/faults/charger_minimum_length.patch` | `tcam.toml`, `fail_rate_1v08` (0.011 to 1 at every point with the fault) |
| Both gates of the search-line driver's SLB output inverter are wired to N1, the node that drives SL, so SLB follows SL and a matched word that stores a 1 under a key bit of 1 misses | `tests/faults/slb_stage_on_sl_node.patch` | `tcam_word.toml`, `match_decision` (1 at every point with the fault) |
| The Via2 that takes the match line from the cells' Metal2 up to the controller's Metal3 is left out of the layout script | `tests/faults/match_line_via_missing.patch` | `tcam_word.toml`, `lvs` |
| The priority encoder's loop counts up, so ADDR gives the highest matching word | `tests/faults/priority_loop_counts_up.patch` | `tcam.toml`, `logic_bench` (`failures = 3736` with the fault) |
| The word-line gates of words 3 and 4 take each other's input, in the array's netlist and its layout script alike, so LVS still matches and a write to address 3 lands in word 4 | `tests/faults/word_lines_crossed.patch` | `tcam_array.toml`, `array_wrong` |

## Layout

One word is drawn by `layout/tcam_word.py` with the kit's device PCells: sixteen bits in a row 5.1 um high, with bit 0 next to the charging controller and sense amplifier at the right end. The word is 117.1 um by 5.4 um, 630.9 um2 (`tcam_word.area_um2` in the `.ci/run` of e49537d), and each bit takes 6.4 um by 5.1 um. A bit is two halves, each one SRAM latch with its compare stack, the second mirrored onto the first, so the two stacks that SL and SLB drive load the match line equally. The match line runs on Metal2 along the row and climbs to Metal3 before the controller. Bitlines and search lines cross the row on Metal3. The word line is the access devices' gate poly, contacted on Metal1 past bit 15, and it is not strapped, since it switches only in write slots.

![The controller end of the drawn word: bits 1 and 0, the charging controller and the sense amplifier](doc/tcam_word.png)

The replica line is drawn by the same script with `--replica`. It keeps the word's sixteen bits and wiring, with every data device's gate poly tied to the VSS strap, and the six devices of `tcam_rctrl` in a periphery 5.45 um wide in place of the controller and sense amplifier. Drawn alone, it carries 21.0 fF of extracted wiring on its line, against the word's 21.8 fF (C-only extractions of b313452), and has the word's outline, 117.1 um by 5.4 um, 630.9 um2 (`tcam_replica.area_um2`), so that it tiles in the array's stack. WL is still a pin, which the array ties low.

`signoff/tcam_word.toml` and `signoff/tcam_replica.toml` (kind analog) check the drawn word and the replica at tt, ss_cold and ff_hot with the kit's DRC deck, LVS against the schematic with its leaf cells, C-only extraction and their own bench. The word's binding row holds its matched all-care line's crossing to 1.7 ns after MLC rises, and the replica's holds DETB to 1.6 ns, at 1.08 V, -20 and 85 C. In `signoff/tcam.toml` the drawn word runs extracted as the margin pair of `critical`, and its decision pair is `tcam_word_schematic`, the schematic with the drawn word's extracted match-line wiring lumped on its line.

### The array

`layout/tcam_array.py` draws `tcam_array` whole from the word's script and `layout/tcam_column.py`, with no router: every net is a straight track that the script names. It is 146.0 um by 96.4 um, 14,081 um2 (`tcam_array.area_um2` in the `.ci/run` of e49537d), against a budget of 16,000 um2.

![The drawn array: the word-line gates on the left, the replica row and sixteen words, the bit columns below and the phase, isolation and window gates at the lower right](doc/tcam_array.png)

- **Rows.** The replica is row 0 and word k is row k + 1. Odd rows are mirrored, so each pair of rows shares its VDDC rail and neighbouring pairs share their VSS rail, on the centre lines of the cells' ties. Search lines and bitlines run the full height on Metal3, so SL and SLB of a column are drawn alike (28.0 and 27.9 fF in bit 0, 28.0 and 28.0 fF in bit 15).
- **The replica's bordering.** A word's match line faces the match line of its neighbour across the shared VSS rail. The replica's line has no word below it, so a dummy Metal2 line on VSS takes that place, between the replica row and the bit columns. In the array the replica's line carries 22.2 fF and a word's 23.2 fF, a ratio of 0.959, against 0.962 when each is drawn alone, which is how the critical row and the race model see them. Without the dummy the replica's line carried 21.4 fF (0.923).
- **Bit columns.** Sixteen `tcam_column` cells, 6.4 by 13.1 um, sit under the rows at the bit pitch, 0.3 um below the replica row. Each holds the bit's search-line driver and write driver, with its outputs climbing on Metal3 at the rows' own x. KEY, D1 and D2 leave at the bottom edge on Metal2. SE and WE come from the gate block's channel on Metal2 and run along the columns on Metal1. The output stages draw from VSL, a Metal2 track along the columns strapped to a Metal4 bus 1.2 um wide at fifteen column edges.
- **Word-line gates.** One `sg13g2_and2_1` a word sits on the left edge at the row where the word contacts its word line, its output running straight across on Metal1. WLI enters on Metal3 from the left edge, and ISOB comes down a Metal2 strap beside the gates.
- **Gate block.** The isolation, phase and window gates (eleven kit cells) sit in one row under the controllers. A channel above them, assigned left to right on Metal3, joins them to the MLP, MLC, LE and DETB strips that come down the controllers' column, and sends SE, WE and ISOB out to the left.
- **Supplies.** Metal2 straps run up the left edge (VDD for the word-line gates, VSS and VDDC of every row) and the right edge (VDD and VSS of the controllers and the gate block). The column rails join the left straps and, at their far end, the right ones, and VDD crosses the bottom edge on Metal4 from one side to the other. Kit cells are placed from the kit's own GDS with their pin texts removed, so the extraction names their nets after the array's.

`signoff/tcam_array.toml` checks the array with the kit's DRC deck, LVS against `build/netlists/tcam_array.spice` (the leaf cells, `spice/tcam_word.spice`, `spice/tcam_replica.spice` and `spice/tcam_array.spice`), C-only extraction and the `array` bench at tt. The extraction is flat and names inner nets `xw3_x5_d1`, `xw3_ml` and `xrep_rml`, which the whole-macro decks and the array bench read. In `signoff/tcam.toml` the array has its layout key, so `search`, `energy` and `standby` run the whole array extracted, while `critical` and the race model keep the drawn word and replica. Their wire loads of the array's own lines (the search lines, MLP, MLC, LE, SE, the word lines and the window latch's nets) are the drawn array's extracted figures, less the wiring inside the rows that each bench has drawn.

## Run time

Every bench runs ngspice on one thread, with the KLU solver, `reltol=3e-3` and `vntol=1e-5`. The whole-macro decks print at 100 ps with the internal step capped at 40 ps, because a 100 ps step let the solver flip idle cells at a word-line edge at ff_hot (see [Design failures](doc/failures.md)). `critical` also steps at 40 ps.

The last `.ci/run` of e49537d on a clean clone, with an empty HOME and nothing else running, took 31.7 minutes of wall time on eight cores and 150.2 CPU-minutes, the user plus system time of `/usr/bin/time -v .ci/run` (8,932.9 s user, 82.0 s system), against a budget of 170; on two cores that would be about 75 minutes, an estimate that no run has measured. CI runs the array bench at tt only (4.3 minutes); `make array-corners` runs the rest outside it. With the whole array extracted, a whole-macro run takes about 23% longer, within the third allowed: `signoff sim signoff/tcam.toml search --corner ss_cold`, which runs the deck at 1.08 V and at 1.0 V, took 12.3 CPU-minutes on 3ba0a36 against 10.1 on d6205e6, whose array had the drawn word 0 and replica and schematic words elsewhere. The two commands ran at the same time on a machine doing nothing else. Each bench's share, and the earlier runs, are in [Run history](doc/runs.md).
