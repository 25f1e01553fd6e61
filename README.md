# Davlo

Davlo is a 16-word by 16-bit ternary CAM macro for the always-on sensor hub of a wearable. It matches packed sensor-event codes against stored wake rules, so that the application core can sleep. It is built on IHP SG13G2 with sg13_lv transistors, for a supply of 1.08 to 1.32 V over -20 to 85 C, and returns the 4-bit address of the lowest matching word at 100 MHz.

The match lines use selective charging. Every line is pre-discharged and then test-charged by its seven-transistor controller, and only the lines that cross the controller's inverter threshold keep charging. A line that misses stops and is discharged by its own conducting compare stack. A replica line that always matches times the test-charge window: the window ends as soon as the replica has crossed its detector's threshold, so the fifteen missing lines of a search draw their chargers' current for about 1.2 ns at the typical corner in place of the whole 2.5 ns phase. Search lines are driven straight from the key, with no precharge phase, so only the key bits that change between searches toggle.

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

The datasheet, `doc/datasheet.md`, gives the pins, the timing, every row of the specification with its worst and typical figure and its source, and the area.

## Results

In the `.ci/run` of commit 5ce0a72 on a clean clone, 2026-12-23, `signoff run` ended with `SIGNOFF PASS` on all three configurations (`tcam`, `tcam_word` and `tcam_replica`), with every planted fault caught, in 23 minutes on eight cores, and so did that of b93259b, with the whole-macro benches as plain decks, in 19 minutes. Every binding row of the specification is met, and so are both stretch rows: the search energy is 1.87 pJ against the stretch bar of 2.5 pJ, and the whole macro searches right at 1.0 V. The datasheet gives the figures.

| Row of the specification | Limit | Worst figure | Source |
|---|---|---|---|
| Correct address at 100 MHz, typical and every corner | 0 wrong bits | 0 at every corner | array with the extracted word 0 and replica |
| Sensing margin at the end of test-charge, 1.08 V | at least 200 mV | 499.5 mV (ff_hot, 85 C) | two extracted words |
| Wrong decisions in 100 mismatch samples, ss_cold, -20 and 85 C | 0 | 0 in 200 | schematic words |
| Sense failure rate per line per search, 1.08 V | at most 1e-6 | 1.5e-20 (ff_hot, 85 C) | race model |
| Model margin against the transistors, tt | at most 25 mV | 5.2 mV | race model |
| Search energy, tt, 1.2 V | at most 4 pJ (stretch 2.5 pJ) | 1.87 pJ | array with the extracted word 0 and replica |
| Standby current, ff_hot | at most 2 uA | 1.30 uA | array with the extracted word 0 and replica |
| Correct function at 1.0 V, stretch | 0 wrong bits | 0 | array with the extracted word 0 and replica |
| Sequencer bench and reset test | 0 failures, 0 unknown outputs | 0 and 0 | RTL and gate netlist in Icarus |
| Sequencer through the stock flow | 0 violations, slack at least 0 | 0, +0.169 ns slow, +0.114 ns fast | routed layout |

Two items stay open in `signoff/pending`, which CI prints: a transistor deck that writes each of the sixteen addresses through the sequencer, and a split of the search energy by block group (see Test-charge window). The project's own rows hold the switched rail's drop (1.14%, at most 2%) and droop (4.02%, at most 5%) at ss_cold and the wake's peak current (6.30 mA, at most 10 mA) at ff_hot.

## Test-charge window

MLC rises only once MLP has fallen, so no line is charged while it is still held low. With WIN high, the window then ends as soon as the replica line has crossed its detector's threshold. The replica is a seventeenth row on the search lines and bitlines, drawn by the word's script with the data gates of its sixteen cells on VSS (see Layout). Its compare stacks never conduct, while the key turns on one search device in every column, so it loads its line exactly like an all-care matched word whatever the key. It has the words' charger (M2, 0.45 by 0.3 um) and pre-discharge device, and a detector twice the controllers' inverter in W and in L, which halves the detector's threshold spread. When the replica crosses, DETB falls and sets the window latch, which the next MLP resets. The latch ends MLC for every controller, and the fall of MLC turns the replica's own charger off, so the replica stops near its threshold. MLCI from the sequencer still ends the window at the end of P1, so a replica that never crosses leaves the whole phase, and a replica that drops back cannot reopen MLC.

| Node | Gate | Function |
|---|---|---|
| `crossed` | `sg13g2_nor2b_1` (DETB, WIN) | High once the replica has crossed, with WIN high |
| `done`, `done_b` | two `sg13g2_nor2_1` | Latch, set by `crossed`, reset by MLP |
| `ended` | `sg13g2_nand3_1` (MLCI, ISOB, `done_b`) | Low while the window may stay open |
| `mlc` | `sg13g2_nor2_2` (MLP, `ended`) | MLC, high only after MLP has fallen |

With WIN low the window is the whole of P1, less the delay of that gate after MLP falls. That mode stays selectable. Its margin is held by the project row `margin_full_phase_1v08` at the ten corner and temperature points, without mismatch runs. In that mode the replica charges to VDD in every search, an estimated 0.1 pJ from its line's capacitance.

The window must end late enough for the slowest matched line of a die. The slack needed is 4.75 sigma of a line's crossing time plus 3 sigma of the replica's, taken linearly because the replica is one draw per die and its error is common to every line. The race model computes both spreads at every corner from the kit's four mismatch terms (see Race model). The critical row measures the slack that the drawn replica gives the drawn matched line in the same run, from the line's crossing of its controllers' static threshold to the MLC fall. This measured slack contains the systematic difference between the replica and the lines, since both are extracted.

The critical row and the race model at 1.08 V, in the `.ci/run` of 5ce0a72 (extracted rows, WIN high). `window` runs from MLC rising to MLC falling at the controllers, `slack` from the matched line crossing its controllers' static threshold to the MLC fall, and `needed` is the model's 4.75 sigma of a line's crossing plus 3 sigma of the replica's.

| Corner | Temperature | window (ns) | slack (ns) | needed (ns) | matched line above threshold (mV) | missing line below it (mV) | margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | -20 C | 1.49 | 0.52 | 0.17 | 328.3 | 316.1 | 644.4 |
| tt | 85 C | 1.55 | 0.54 | 0.20 | 281.2 | 283.9 | 565.1 |
| ss_cold | -20 C | 1.83 | 0.65 | 0.20 | 355.4 | 335.4 | 690.8 |
| ss_cold | 85 C | 1.95 | 0.68 | 0.23 | 315.5 | 315.4 | 630.8 |
| sf_cold | -20 C | 1.44 | 0.50 | 0.16 | 332.6 | 304.7 | 637.4 |
| sf_cold | 85 C | 1.52 | 0.52 | 0.18 | 295.9 | 281.9 | 577.7 |
| fs_hot | -20 C | 1.51 | 0.54 | 0.18 | 318.4 | 314.8 | 633.2 |
| fs_hot | 85 C | 1.56 | 0.56 | 0.21 | 264.7 | 276.4 | 541.1 |
| ff_hot | -20 C | 1.17 | 0.41 | 0.15 | 292.8 | 289.3 | 582.2 |
| ff_hot | 85 C | 1.21 | 0.43 | 0.16 | 253.6 | 245.9 | 499.5 |

The replica gives about three times the slack needed at every point (2.7 to 3.3 times). That margin was kept, since the search energy is under the stretch bar with it. At ss_cold, 85 C, the window still ends 0.17 ns before the end of P1 would end it (2.12 ns with WIN low). At 1.32 V, run outside CI at the crossings (see `doc/crossings.md`), the window is 0.79 ns at ff, -20 C, and 0.85 ns at ff, 85 C, with 0.27 and 0.31 ns of slack and every decision right.

In the 100 mismatch samples of the critical row at ss_cold, where the replica draws its own mismatch, the window's spread was 36 ps at -20 C and 35 ps at 85 C, and the slack never fell below 0.53 ns.

The energy per search at tt, 1.2 V, was 1.87 pJ with the replica window (1.21 ns on average at the controllers) in the `.ci/run` of 5ce0a72, and 2.62 pJ with WIN low (2.24 ns) in one `signoff sim signoff/tcam.toml energy --corner tt --at win=0` run of the same commit. Taken as a fixed part plus the missing lines' crowbar power times the window, the two runs give 0.73 pJ per ns of window and a fixed part of 0.99 pJ. The slope also holds the replica's own charge to VDD in the run with WIN low (an estimated 0.1 pJ), so the crowbar alone is a little lower. By phase, the replica window takes 0.54 pJ in P0, 1.21 pJ in P1 and 0.12 pJ in P2 and P3, against 0.52, 1.59 and 0.51 pJ with WIN low. With WIN low the MLC fall comes about 0.3 ns into P2, so part of the crowbar falls there.

The energy bench splits its figure by phase and not by block group, because every block of the array shares the macro's VDD pin, the drawn word gives its controller and sense amplifier one supply, and ngspice can measure the current into a subcircuit's pin only at the top level of a deck. The split by block stays open in `signoff/pending`.

## Sleep, wake and power-up

The sequencer runs on VDDS, a rail switched from VDDL by `tcam_sleep`: a 300 um long-L header PMOS, a 20 um trickle device that turns on first, and 14.7 pF of MIM capacitance on the rail. The array, its drivers, controllers and sense latches stay on VDD and keep the table. Kit gates on VDD clamp the array idle (MLP high, every other phase line, enable and word line low) while SLEEP is high or RST_N is low, so the flops can come up in any state without reaching the array.

The host's rules for sleep, wake, power-up and a reset during a write are in the datasheet, under Sleep, wake and power-up.

| Wake figure (`standby` bench, ff_hot in the `.ci/run` of 5ce0a72, ss_cold in one `signoff sim` run at that corner on c1f5a43, before the replica) | ss_cold | ff_hot |
|---|---|---|
| Rail within 2% of VDDL after SLEEP falls | 20.1 ns | 9.1 ns |
| Peak current from VDDL | 2.73 mA | 6.30 mA |

The header, the rail and the logic have not changed since c1f5a43, and the window logic and the replica sit on VDD. The 30 ns rule leaves about 9 ns of room after the main header is fully on at ss_cold (21.1 ns after SLEEP falls in the header's own wake bench, see `doc/crossings.md`). The ss_cold run drew 0.05 uA in sleep. Its VDDL current read -0.5 nA, a small current flowing back into the VDDL source.

While the sequencer runs at 400 MHz, its current pulls the switched rail below VDDL. The `sleep_rail` bench runs the gate netlist behind the header, and two project rows of `signoff/tcam.toml` hold the rail at ss_cold: `rail_drop`, the average drop over twelve cycles, at most 2% of VDDL, and `rail_droop`, the deepest point, at most 5%. The `.ci/run` of 5ce0a72 printed 1.14% and 4.02%, with 0.75 mA on average and 2.63 mA at the peak from VDDL. The whole-macro `search` no longer shows the drop, because its sequencer runs in Icarus and draws nothing from the rail. With the gate netlist in the macro, the drop was at most 0.94% and the droop at most 4.29% over the corners in the `.ci/run` of 02ff6c6.

## Layout

One word is drawn by `layout/tcam_word.py` with the kit's device PCells: sixteen bits in a row 5.1 um high, bit 0 next to the charging controller and sense amplifier at the right end. The word is 116 um by 5.4 um, 625 um2 (`tcam_word.area_um2` in the `.ci/run` of 5ce0a72), of which each bit takes 6.4 um by 5.1 um. `make word` renders the picture below from the script's GDS.

![The controller end of the drawn word: bits 1 and 0, the charging controller and the sense amplifier](doc/tcam_word.png)

A bit is two halves, each one SRAM latch with its compare stack, the second mirrored onto the first, so the two stacks that SL and SLB drive are drawn alike and load the match line equally. Each half keeps its sources on its two sides, where the mirrored neighbour shares the supply strap, so plain tiling gives mirrored neighbours on both sides of every bit. The match line runs on Metal2 along the row and climbs to Metal3 at the gap before the controller. Bitlines and search lines cross the row on Metal3, as the array's columns will, and the word line is the access devices' gate poly, contacted on Metal1 past bit 15. It is not strapped, since it switches only in write slots. VDD and VSS are Metal1 rails with well ties along the top and bottom edges. The controller sits first past bit 0, with its inverter and charger next to the line's end and away from the cells, and the sense amplifier follows it.

`signoff/tcam_word.toml` (kind analog) checks the drawn word at tt, ss_cold and ff_hot: the kit's DRC deck, LVS against `spice/tcam_word.spice` with its leaf cells, C-only extraction, and the `word` bench on the extraction. Its binding row holds the matched all-care line's crossing of its controller's threshold to the plan's 1.7 ns after MLC rises, at 1.08 V, -20 and 85 C, at each of the three corners. A second row requires the word's own sense amplifier to decide that line as a match.

In `signoff/tcam.toml` the word has its `layout` key and runs extracted wherever a deck names `tcam_word`: word 0 of the array in `search`, `energy` and `standby`, and the margin pair of `critical`. The other fifteen words of the array, and the decision pair of `critical`, are `tcam_word_schematic`, the same schematic with the drawn word's extracted match-line wiring lumped on its line in place of the former 16 fF estimate. The replica line runs extracted in every deck that names `tcam_replica`. The extraction names an inner net of word 0 as `x3_d1`, and one of the replica as `xctrl_g`, so the deck generator writes the initial conditions of both, and the benches' checks read word 0's cells, by those names.

The replica line of the replica-timed window is drawn by the same script, run with `--replica`. It keeps the word's sixteen bits, so its line has the word's wiring and neighbours, but in every half bit the data device's gate poly is tied across to the VSS side strap in place of the latch node, so no compare stack can conduct. Past bit 0 the word's controller and sense amplifier are replaced by the six devices of `tcam_rctrl`. The pre-discharge device and the charger sit next to the line's end, as in the word, followed by the inverter that drives the charger's gate from MLC and, last, the detector. The line's Metal3 ends at the charger's drain, and a Metal1 track takes it on to the detector's gate. It carries 20.7 fF of extracted wiring, against the word's 21.7 fF. The periphery is 5.45 um wide, and the replica is 109 um by 5.4 um, 587 um2 (`tcam_replica.area_um2`). WL is still a pin, which the array ties low.

`signoff/tcam_replica.toml` (kind analog) checks the replica at tt, ss_cold and ff_hot with the kit's DRC deck, LVS against `spice/tcam_replica.spice` with its leaf cells, C-only extraction and the `replica` bench. Its binding row requires DETB, the detector's output, to fall within 1.6 ns of MLC rising at the replica, at 1.08 V, -20 and 85 C. At ss_cold the window does not end within P1. In the critical row, at 1.08 V, MLC rises at the controllers 0.88 ns into P1, after the MLP flop, its edge gate and the MLC gate, and with WIN high it falls 0.21 ns (-20 C) and 0.32 ns (85 C) into P2. LE rises at the latches 0.55 ns into P2, 0.34 and 0.23 ns after MLC falls, so the two still do not overlap; with WIN low MLC falls 0.06 ns before LE rises. These times come from one `signoff sim signoff/tcam.toml critical --corner ss_cold --samples 0` run of a scratch copy of 28ab471 with two more measures of LE, whose margins were those of the `.ci/run` of b93259b (690.8 and 630.8 mV). In the whole macro at ss_cold, -20 C, where the sequencer's outputs take the tt delays, MLC rose 0.71 ns into P1 and fell 0.03 ns into P2 (`energy` at ss_cold, one `signoff sim` run of 28ab471). `signoff run signoff/tcam_replica.toml` on commit 5ce487a, after `make clean` and `make all`, passed DRC with no violation, matched 262 devices and 102 ports in LVS, and printed the figures below. The `.ci/run` of 5ce0a72 printed the same figures.

| Corner | Temperature | `det_time` (ns) | `v_det` (mV) | `v_stop` (mV) |
|---|---|---|---|---|
| tt | -20 C | 1.142 | 651.3 | 1033.3 |
| tt | 85 C | 1.215 | 588.6 | 954.6 |
| ss_cold | -20 C | 1.402 | 704.4 | 985.7 |
| ss_cold | 85 C | 1.525 | 640.0 | 865.9 |
| ff_hot | -20 C | 0.906 | 601.1 | 1064.3 |
| ff_hot | 85 C | 0.954 | 548.5 | 1019.8 |

The bench cuts MLC after 1.9 ns, the row's bar plus the latch and gate, so the line stops below VDD at every corner. In the 0.5 ns after MLC falls through VDD/2 the line still rises by 23 to 64 mV. In a separate 5 ns run of the same deck at ss_cold and ff_hot it then fell by 5 to 9 mV over the next nanosecond, so the charger was off.

## Using it

You need the tools on the `chip` machine (ngspice, xschem, Yosys, Icarus Verilog, KLayout, the OpenROAD flow under `$FLOW_HOME`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Run the main job, the whole macro searched at the typical corner with the array on transistors:

    make search

Pass the project's own tests, as CI does (`make` installs the Python packages that they import, from `requirements.txt`):

    make test

`make all` netlists the eight leaf cells from `xschem/`, draws the word and the replica line (`layout/tcam_word.py`, see Layout) and extracts both, synthesises `rtl/tcam_seq.sv` onto the kit's standard cells, converts the gate netlist to SPICE, compiles the RTL for cosimulation (`build/cosim/tcam_seq.vvp`), and writes into `build/benches/` the stimulus, stored table and expected results of each whole-macro bench and the initial state of the standby bench's flops. The word, replica, array and macro netlists above the leaf cells are hand-written in `spice/`. `make word` draws the word into `build/layout/`, renders `doc/tcam_word.png` from it, extracts it with `signoff extract`, and writes the schematic word with the extracted match-line wiring (`scripts/word_schematic.py`). `make replica` draws the replica line, writes its schematic for LVS and extracts it. `make logic` runs the sequencer's bench and `make flow` its place and route. `.ci/run` builds everything from a clean clone, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, runs `make test` and prints its wall time and core count.

You run one bench at one corner while you work with `signoff sim signoff/tcam.toml BENCH --corner tt`. It also runs the bench at the `at` points of every row that reads it. Add `--samples 0` for `critical`, or it runs the 200 mismatch samples as well.

`make crossings` runs the shortest bench of each block at the corner crossings of the specification's ranges, outside CI, through `signoff/crossings/tcam.toml`. Its results are in `doc/crossings.md`.

The datasheet plots are made by `doc/plots.py` from the run folders of a `signoff run` (it needs matplotlib, from `doc/requirements.txt`):

    python3 doc/plots.py --window build/signoff/tcam/spec/race_model/ss_cold_temp_85_vdd_1.08 \
        --values build/signoff/tcam/spec/values.csv --energy build/signoff/tcam/spec/energy/tt/run.log \
        --energy-whole build/signoff/tcam.sim.energy/spec/energy/tt_win_0.0/run.log --label "..."

## Benches

| Bench | Circuit | Prints |
|---|---|---|
| `search` | The whole macro with the replica line and the sequencer's RTL in Icarus (see Sequencer in cosimulation). Two writes of word 5 and a rewrite of word 13 through the write drivers (every column is written 0, 1 and x), an invalidate of word 13 and a search that must miss it, five searches in all at 100 MHz (`tests/cases/search.txt`) | `errors` (wrong stored bits, match, hit and address bits), `margin` (worst matched minus missed match line at the MLC fall, mV) |
| `critical` | Two copies of the drawn word, extracted: one all-care matched word and one missing by one bit. Beside them the same two words on schematic devices with the drawn word's match-line wiring, the drawn replica line with the window latch, their search-line drivers, the sequencer's flop cells and inverter for MLP, MLC and LE, the array's edge gates, and the phase-line load of twelve more controllers and sense amplifiers. One slot, with eight key bits toggling from the previous search and every latch starting on the wrong decision. `win` (1 by default) sets WIN | `margin` (drawn words, mV), `wrong` decisions (schematic words), `margin_schematic`, `wrong_drawn`, `window` (ns), `replica` (the replica line at the MLC fall, mV), `threshold` (the controllers' static threshold from a tied copy of their inverter, mV), `match_above` and `miss_below` (each drawn line's distance from it, mV), `slack` (ns) |
| `energy` | The whole macro with the sequencer in Icarus, one matched word and fifteen words one bit off, eight key bits toggling at each search (`tests/cases/energy.txt`) | `per_search` (pJ from VDD, three searches after the first), its parts in P0 (search lines), P1 (test charge) and P2 to P3, and `window` (ns, the average MLC pulse at the controllers) |
| `standby` | The whole macro with the sequencer's gate netlist on transistors behind the sleep header, asleep after an idle slot, with the clock stopped, RST_N low and the logic's rail empty. It then wakes with the flops that reach the array preset high, leaves reset after 30 ns and searches once (`tests/cases/standby.txt`) | `idd`, `idd_vdd` and `idd_vddl` (uA), `t_wake` (ns), `wake_peak` (mA); any array line that leaves its idle level before the reset is released counts in `errors` |
| `sleep_rail` | The sleep header with the sequencer's gate netlist on its switched rail and one `sg13g2_buf_8` on the rail standing in for the clock tree, at 400 MHz through a search, a write, a search, an invalidate and a search (`benches/blocks/sleep_rail.sp`) | `drop_avg_pct` and `droop_peak_pct` (average and deepest drop of the rail, % of VDDL), `i_avg_ma` and `i_peak_ma` (current from VDDL) |
| `race_model` | Command: `model/race_model.py`, its block benches in `benches/race/` and its own window transient (see Race model) | `fail_rate`, `margin`, `margin_error`, and the figures that they rest on |
| `logic` | Command: `scripts/logic.py`, the cocotb bench and the reset test (see Logic bench) | `failures`, `unknown_outputs` |
| `flow` | Command: `flow/run.py`, the stock OpenROAD flow (see Sequencer place and route) | `violations`, `slack_slow`, `slack_fast` |
| `word` (in `signoff/tcam_word.toml`) | The drawn word alone, extracted, every bit cared and matching, behind the array's edge gates and sixteen search-line drivers, with the gate loads of fifteen more words | `cross_time` (ns from MLC rising at the controller to the matched line crossing its controller's threshold, printed only if it crossed), `v_match` at the MLC fall, `wrong` (the latch's decision 0.7 ns after LE falls, with ML pre-discharged again) |
| `replica` (in `signoff/tcam_replica.toml`) | The drawn replica line alone, extracted, behind the array's edge gates for MLP and MLC and sixteen search-line drivers, with the gate loads of the sixteen words. MLC is high for 1.9 ns | `det_time` (ns from MLC rising at the replica to DETB falling), `v_det` (the line at that instant, mV) and `v_stop` (the line 0.5 ns after MLC falls, mV), printed only if DETB was high before MLC rose |
| `array` (in `signoff/tcam_array.toml`) | The array alone from its schematic netlist, driven as the sequencer would drive it, with 10 fF of wire and the sequencer's input gate on each MLSO. Sixteen writes at 1 ns a word, then four searches in full slots at 100 MHz (`tests/cases/array.txt`) | `wrong` (wrong stored bits and decisions), and, only if `wrong` is 0, `e_vdd`, `e_vddc` and `e_vsl` (pJ per search from each rail) |

The three whole-macro benches are hand-written decks in the manner of `critical`: title and includes, supplies and source resistances, the macro with its output loads, the clock, sleep, reset and WIN pins, `.tran`, and a control block. What follows from each case file is written by `scripts/deck.py` into `build/benches/KIND_case.spice`, which `make all` builds and the bench includes: the PWL sources of OP, DATA, CARE and WORD, the initial conditions of the stored table, and the expected results as vectors (`search_at`, `want_K` with the 21 outputs of search K, `stored_W` with d1 and d2 of each bit of word W, `stored_at`, and `counted_at` for `energy`). The checks, shared by the three benches in `benches/macro_checks.spice`, loop over that table with `foreach` and `{$w}` substitution in the node names: each search's sixteen match lines at the MLC fall, its outputs 2 ns after the clock edge that ends its slot, and the 512 stored nodes at the end. Each check counts in `errors` until it passes, so an entry of the wrong length or a node that can't be read counts too. `make test` checks that each bench and its include agree (`tests/test_benches.py`): the run lasts as long as the case, every entry has the length that the checks read and is read, and every node that the bench, the checks or the include name exists in the netlists of the run, with word 0 and the replica line as extracted.

Until 385a718, `scripts/deck.py` wrote the whole benches, with one `meas` and one `let` line per node: 5,361 of the 16,124 lines of the project's text files. One `signoff sim signoff/tcam.toml BENCH --corner tt` run of each bench on 02f31c8, with the generated decks, and one on 385a718, with the frames, printed the same value under every name but one (704 names in `search` at tt and again at 1.0 V, 686 in `energy`, 582 in `standby`: every measure, `errors`, `per_search` and its three parts, `window`, `idd` and its two parts, `t_wake` and `wake_peak`). Only `margin` moved, by under 0.001 mV (652.08 to 652.0792 mV in `search` at tt, 644.799 to 644.7995 mV in `energy`): the generated decks composed its two sets of lines from `$&` substitutions, which carry six significant digits, and the checks now take the measured values. In a scratch copy of the project with one stored level of word 5 deliberately wrong in the energy bench's include, the bench printed `errors = 1` and no `per_search`, so both energy rows failed.

Every deck starts from initial conditions on its storage nodes, without an operating point. A search or energy run starts in the last cycle of an idle slot, with the sequencer in P3, so the first command is registered at the first clock edge (2.5 ns). SLEEP and RST_N are driven straight from their sources, because the first step of a `uic` run pulls a pin behind a resistor to about half the supply. WIN is held by a source at `{win*vdd}`. The standby deck's sleep current is taken with the logic's rail empty, so the whole supply sits across the header and the VDDL figure is an upper bound. The VDD current is still falling slowly over the averaging window (1.13 uA over 20 to 30 ns and 1.09 uA over 30 to 40 ns, in a separate 41 ns run of the ff_hot deck before the replica), so the 20 to 40 ns average is above the settled value too.

`critical` checks the latches' decisions in P3 and again 0.5 ns after MLP rises for the next slot, when the matched lines have fallen through VDD/2 (0.36 ns after MLP at ss_cold, 85 C), and it ends at 11.3 ns. Ending the run there in place of 12 ns left every figure the same and took about 15% off a run in one comparison on an idle machine.

Block benches in `benches/blocks/` cover the sleep header at 400 MHz (`sleep_rail`) and through a wake (`sleep_wake`), and one column of write drivers and cells (`write`). They run through `make crossings`, and `sleep_rail` is also a bench of `signoff/tcam.toml` (see Sleep, wake and power-up).

Instance lines with more than 99 nodes carry their supplies first. ngspice 45 can read a later node as a parameter of the same name (`VDD` against `vdd`), which left the first cut's word supply floating. `scripts/netlist_nodes.py` finds such nodes, and `make test` runs it on every netlist and deck, and checks every pin of the hand-written array and macro against its net.

### Array bench

`benches/array.sp` runs `tcam_array` on its own, from the schematic netlist `build/netlists/tcam_array.spice` that `make all` writes, so the array can be judged before its layout is drawn. Each line that the sequencer drives (SEI, WEI, MLPI, MLCI, LEI, WLI, KEY, D1 and D2) comes from a PWL source through 1 kOhm with 100 ps edges, and SLEEP, RST_N and WIN are held by their sources. VDD, VDDC and VSL each have a source of their own, so the bench gives the search energy of each rail. Each MLSO carries 10 fF of wire and the gate that the sequencer's gate netlist puts on it (`sg13g2_mux2_1` or `sg13g2_nor2_1`), fed from a fourth source.

The case writes a different word into each of the sixteen addresses and then searches four times, back to back. Every word misses the key 1010010111000011 in exactly one bit, each in a different position, so that key misses all sixteen words by one bit, and that key with the bit of word 0, 9 or 15 flipped matches that word alone. Words 6 and 11 hold the never-match state in their missing bit, and all words but 0 and 8 hold x bits. Every latch starts at the opposite level of what its write stores, so each of the 512 stored nodes must flip.

A write does not need the sequencer's 10 ns slot, since a cell flips within about 0.2 ns of its word line rising. The bench writes one word every nanosecond. The D codes change at the start of that nanosecond, the word line is raised 0.25 ns later and held for 0.5 ns, and the codes are held for 0.25 ns after it falls. WE rises 0.5 ns ahead of the first codes, because its gate drives all sixteen write drivers and takes about 0.6 ns to rise. The cadence was chosen from runs of the writes alone with the same split of 1:2:1. At tt every bit was written at 0.45 ns a word and none at 0.4 ns, where the word line's 0.2 ns pulse no longer reached the cells, so the bench runs at about twice the shortest cadence that worked. At ss_cold the shortest that worked was 0.7 ns (0.6 ns failed), and at ff_hot 0.4 ns still worked.

The searches follow in full slots, with each line switching at the sequencer's delay after its clock edge at tt (see Sequencer in cosimulation). The bench reads every MLSO at the edge that ends its slot, when the sequencer's match register takes it, and the 512 stored nodes at the end. `wrong` counts every decision and stored level on the wrong side of VDD/2, and a node that can't be read counts as wrong too. The energy of each rail is its source's charge over the four search slots, times VDD, per search.

`scripts/array_deck.py` writes `build/benches/array_case.spice` from the case (`make all`): the PWL sources, the initial conditions of the latches, the expected decisions and stored levels, and the list of the 512 stored nodes that the deck reads. These node names are in that file alone. When the drawn array is extracted, `--flat` gives them the extraction's flat names (`xdut.xw3_x5_d1`).

| Figure (`signoff sim signoff/tcam_array.toml array --schematic`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| `wrong` | 0 | 0 | 0 |
| `e_vdd` (pJ) | 1.098 | 0.916 | 1.308 |
| `e_vsl` (pJ) | 0.097 | 0.073 | 0.130 |
| `e_vddc` (pJ) | 0.00015 | 0.00001 | 0.0094 |

The tt run took 3.1 minutes on one core. Most of `e_vsl` comes from the first search, in which SE rises after the writes and one line of every column charges (0.31 pJ at tt, against 0.006 to 0.038 pJ in the three searches that follow). The row `array_wrong` judges the bench at tt. Run the other two corners, outside CI, with:

    make array-corners

### Sequencer in cosimulation

The `search` and `energy` decks run `rtl/tcam_seq.sv`, unchanged, in Icarus through ngspice's `d_cosim`. `spice/tcam_seq_cosim.spice` holds a subcircuit `tcam_seq` with the ports of the gate netlist, so the macro netlist takes either. It contains ADC bridges at VDD/2 on the 56 inputs, the `d_cosim` instance, and DAC bridges with 90 ps edges on the 91 outputs. The bridges draw nothing from the switched rail, so in these decks it carries no logic current. `spice/tcam_seq_cosim.sv` wraps the RTL. It holds the registers in P3 of an idle slot for the first picosecond, since the decks start with RST_N high, and delays each output so that it lags the clock pin by the gate netlist's delay at tt:

| Outputs | Delay from the clock (ps) |
|---|---|
| `MLC`, `LE` | 175 |
| `WE` | 185 |
| `READY`, `MLP` | 200 |
| `SE` | 205 |
| `KEY` | 220 |
| `MATCH` | 225 |
| `HIT` | 350 |
| `WL` | 355 |
| `D1`, `D2` | 460 |
| `ADDR` | 625 |

Each delay is the mean over the output's edges in a 45 ns run of the search deck with the gate netlist at tt, from the clock pin to the output at VDD/2, rounded to 5 ps. The same delays serve at every corner. 116 ps of each is in the bridges: 1 ps in the input bridge, 50 ps in `d_cosim`, half of the 90 ps output edge, and about 20 ps by which the input bridge sees the clock late. It samples its input only at the solver's time points, so it sees the clock at the first point past the midpoint, up to one 40 ps step late. In a 45 ns run of the search deck at tt with this wrapper, the mean lag of each group of outputs came within 6 ps of the gate netlist's. D1 and D2 take one figure, while the gate netlist's delay depends on the path through the write-code logic (319 to 625 ps), so single edges differ by up to 166 ps. They only have to settle before the word line rises in P1.

The sequencer is not a library cell of `signoff/tcam.toml`, because signoff would then put its gate netlist in place of the cosimulated one. Each deck includes the sequencer that it runs, and signoff supplies the kit's cells that either names. The `standby` deck and the block benches include `build/netlists/tcam_seq.spice`. The model line names the compiled RTL as `$ROOT/build/cosim/tcam_seq.vvp`, which signoff links into each run folder. ngspice cuts `trtol` from 7 to 1 in a deck with XSPICE devices, so the two decks set `xtrtol=7` and the array is integrated as in the decks with the gate netlist. The `d_cosim` delay must stay above the decks' 40 ps step cap (see Design failures, Sequencer in cosimulation).

## Race model

The race model (`model/race.py`, run by `model/race_model.py` as the `race_model` bench) predicts each line's level at the end of the window and its chance of deciding wrong. A line holds a charge Q(V) and charges from its controller's current less that of any conducting stack, so it follows C(V) dV/dt = I_ch(V) - I_stack(V). The model integrates this over the window by fourth-order Runge-Kutta for a matched line and for a line that misses by one bit. It judges each line against its controllers' static threshold V_M, where the inverter's output equals its input. The matched line fails if it ends below V_M and the missing line if it ends above, and the failure rate per line per search is the worse of the two.

Every quantity comes from block benches of the drawn rows, extracted, at the same corner. They are plain decks in `benches/race/`, run in the bench's own folder.

| Deck | What it measures |
|---|---|
| `lines.sp` | The matched word, the word missing in bit 7 and the replica, each line forced from one source through its own ammeter. A DC sweep from 0 to VDD gives each line's net current I(V). A ramp from 0 to VDD over 2 ns gives C(V) = (i_ramp(V) - i_dc(V)) / (dV/dt), which holds the stack inner nodes that follow the line until their devices cut off. Copies of the controllers' inverter and of the replica's detector, each with its input tied to its output, give V_M and the detector's threshold |
| `noise.sp` | The missing line, free to settle against its charger. `.noise` from 1 MHz to 100 GHz at that point, on the default solver, since KLU gives wrong noise |
| `window.sp` | The model's own critical row: the two drawn words, the drawn replica with the window latch, the search-line drivers, the sequencer's phase flops and the array's edge gates. It gives the window at each controller, from its charger's gate falling to a tenth of VDD to the MLC fall, each line's level when the window opens, and the transistors' margin |

The spread of each line's distance from V_M takes every term that the kit draws per device: the threshold shift and the mobility factor, whose sigmas scale with one over the root of the area, and the width and length offsets of 4 nm and 2 nm, which do not. `lines.sp` moves each of the four terms of each device that sets the race by one sigma in turn, with `alter` on the kit's PSP device, and sweeps again. The devices are the charger, the two devices of the inverter, the two devices of the missing stack, the replica's charger and the two devices of its detector. The sixteen off stacks of the matched word carry leakage only and stay at nominal, as do M1, M5, M6 and M7, which only time the edges, and the sense amplifier, which decides a line at full swing. The terms are summed in root-sum-square, with the noise estimate beside them. The noise estimate is the total output noise of the settled missing line, about 0.5 to 0.7 mV, and it is applied to the matched line as well, since it is a small part of a spread of 15 to 20 mV. ngspice's devices are silent in transient, so the noise is an estimate from `.noise` and is printed as `noise_estimate`.

Where the replica ends the window, the lines are judged with the replica 3 sigma early, and `dice_over_limit` gives the share of dice whose replica is early enough to put a line over the specification's 1e-6. The search for that share stops at 8 sigma, so a figure of 6.2e-16 is the bound Q(8) and means that no replica within 8 sigma does it.

The model leaves out the fall of MLC itself, which couples into the line through 0.23 fF of drawn wiring and the controller's gate, a few millivolts at the instant of the measure. It also takes Q(V) at nominal for every mismatch term.

The race model at 1.08 V in the `.ci/run` of 5ce0a72, with the replica 3 sigma early. `margin error` is the distance of the model's margin from the transistors' in the model's own window transient, at the nominal window. `sigma` is the spread of each line's distance from its threshold. The matched line's sigma used is the modelled one times 1.418, as below.

| Corner | Temperature | margin, model (mV) | margin error (mV) | matched line: above, sigma used, sigma modelled (mV) | missing line: below, sigma (mV) | failure rate |
|---|---|---|---|---|---|---|
| tt | -20 C | 651.4 | 7.3 | 303.2, 27.8, 19.6 | 316.2, 16.3 | 4.7e-28 |
| tt | 85 C | 570.5 | 5.5 | 259.6, 26.1, 18.4 | 282.9, 15.5 | 1.2e-23 |
| ss_cold | -20 C | 697.8 | 7.4 | 332.8, 26.5, 18.7 | 336.4, 17.5 | 1.5e-36 |
| ss_cold | 85 C | 638.5 | 7.8 | 295.7, 26.6, 18.8 | 315.0, 15.9 | 5.6e-29 |
| sf_cold | -20 C | 644.3 | 7.4 | 311.5, 26.9, 19.0 | 305.1, 19.2 | 2.4e-31 |
| sf_cold | 85 C | 582.4 | 4.9 | 274.3, 26.0, 18.4 | 281.1, 17.1 | 3.0e-26 |
| fs_hot | -20 C | 639.8 | 6.6 | 290.9, 28.3, 20.0 | 314.7, 14.8 | 4.5e-25 |
| fs_hot | 85 C | 547.5 | 6.4 | 244.5, 25.8, 18.2 | 275.3, 14.8 | 1.4e-21 |
| ff_hot | -20 C | 586.8 | 4.8 | 265.4, 28.1, 19.8 | 288.2, 15.9 | 1.9e-21 |
| ff_hot | 85 C | 501.5 | 2.1 | 231.0, 25.1, 17.7 | 244.2, 15.6 | 1.5e-20 |

At tt and 1.2 V the model's margin is 651.2 mV against 646.0 mV on transistors, an error of 5.2 mV (`model_agreement`). The model's static threshold matches the one that the critical row takes from its tied inverter to 0.1 mV at every corner, and its settled miss level matches the free line of `noise.sp` within 0.3 mV.

The 100-sample mismatch runs of the critical row at ss_cold give a measured spread to hold the model's against. The figures below are from the `.ci/run` of 5ce0a72, whose critical runs printed exactly what those of 02ff6c6 did. The two are taken from different runs (the model at nominal with one-sigma moves, the critical row over 100 random draws of every device), so a measured spread within about 15% of the model's is as close as 100 samples can show.

| Spread at ss_cold, 1.08 V (mV, one sigma) | -20 C, measured | -20 C, model | 85 C, measured | 85 C, model |
|---|---|---|---|---|
| Static threshold | 12.5 | 12.5 | 13.3 | 13.3 |
| Missing line at the MLC fall | 12.1 | 12.2 | 8.6 | 8.8 |
| Matched line at the MLC fall | 22.4 | 13.8 | 22.0 | 13.2 |
| Matched line above the threshold | 26.5 | 18.7 | 26.3 | 18.8 |
| Window (ps) | 36 | 22 (replica alone) | 35 | 23 (replica alone) |

The threshold and the missing line agree. The matched line spreads about 60% more on transistors than in the model. The model holds the window fixed while it moves the lines' devices, and takes the window's own spread from the replica's charger and detector alone, while on transistors the window also moves with the replica's other devices, the window latch, the MLC gate and the sequencer's flops. The matched line is still rising at about 0.44 V/ns when the window ends at ss_cold, 85 C, so the measured window spread of 35 ps alone gives it about 15 mV, which together with the model's 13.2 mV makes 20.3 mV of the measured 22.0 mV. The measured spread of the matched line's distance from the threshold still puts its mean 13.6 sigma from a wrong decision at -20 C and 12.2 sigma at 85 C, and its lowest sample was 252.5 mV. The failure rate therefore takes the larger, measured spread for the matched line. Its modelled sigma is scaled at every corner by 1.418, the larger of the two ratios at ss_cold (26.46 mV over 18.66 mV at -20 C, 26.26 mV over 18.77 mV at 85 C, from the `.ci/run` of 02ff6c6, whose circuits are those of 5ce0a72), and the model prints both sigmas and says so as it runs. The missing line's measured spread (17.1 and 15.6 mV) is no larger than the model's (17.5 and 16.0 mV), so it is taken as modelled. The scale is a recorded figure, so it must be measured again when the window or the lines change. With it the worst failure rate is 1.5e-20, at ff_hot, 85 C.

## Logic bench

You run the sequencer's own bench with `make logic`. It is also the `logic` bench of `signoff/tcam.toml`, a command with no corner. It simulates `rtl/tcam_seq.sv` and the gate netlist that `make all` synthesises (with the kit's cell models) in Icarus Verilog, and prints two figures: `failures`, the failed checks of the cocotb bench, and `unknown_outputs`, the unknown output bits of the reset test. It works in `build/logic/`, or in `$SIGNOFF_DIR` under signoff. It needs Icarus 13 and refuses an older one, because under Icarus 12 every output of the gate netlist stayed unknown, in reset too. cocotb 2.1.0 is installed from `requirements.txt`.

The cocotb bench (`benches/logic/tcam_seq_bench.py`) drives the inputs as the host would and closes the loop through a Python model of the array. The model writes a word from D1 and D2 while its word line is high (D1 alone stores 0, D2 alone 1, neither x, both the never-match state). While LE is high it drives MLSO with the decisions of the lines that MLC test-charged under the same key, and it holds MLSO otherwise. The expected results come from the functional reference in `scripts/tcam_ref.py`. A command is on the inputs only in the cycle in which READY is high, and the other three cycles carry random or unknown values. At every falling clock edge the bench checks the following:

- MATCH, HIT and ADDR against the reference. They change only at the edge that ends a search slot and hold through the slots that follow.
- READY high in P3 only, and SE or WE high for the whole slot of its command.
- MLP, MLC and LE as in the Timing table. MLC is never high while MLP is high, and LE never with either of them.
- At most one word line, high only in P1 and P2 of a write or invalidate, and D1 and D2 low outside those slots.
- KEY equal to the key in a search slot. KEY, D1 and D2 change only at the edge that ends a slot.

| Case | Commands |
|---|---|
| `whole_macro` | The case of the `search` bench (`tests/cases/search.txt`), with its presets written first |
| `priority` | Sixteen words match one key. They are invalidated from word 0 up, so each position in turn is the lowest of several matches, and then written back from word 15 down |
| `none_and_all` | A key that every word matches and one that no word matches |
| `one_bit_misses` | Fifteen words miss the key by one bit, in each of the sixteen bit positions in turn |
| `invalidate_and_rewrite` | Each word is the only match, is invalidated and searched, then written back and searched |
| `back_to_back` | For each word, a search followed at once by a write or an invalidate of the matching word, and a search followed at once by a write that makes a missed word match. The search's result must not change |
| `reset_in_write` | RST_N falls in P0, P1 or P2 of a write, and in P2 of a search. The word line must fall and MATCH, HIT and READY must clear at once, and the rewrite that follows must work |
| `random_sequence` | 3,000 random commands from a fixed seed |
| `sleep_and_wake` | Fourteen writes, two invalidates and a search, then the host's sleep and wake. The clock stops after an idle slot and RST_N falls. The logic's rail goes off 5.1 ns later, as SLEEP would rise, and SLEEP would fall 40 ns after that. RST_N rises 30 ns after the fall, and the sixteen words' keys and a random key are then searched, with no rewrite |

SLEEP is not a pin of the sequencer, so `sleep_and_wake` uses it only to time the rail. The rail comes back 21.1 ns after SLEEP would fall, when the main header is fully on at ss_cold (see Corner crossings, Results). While it is off, every flop is made unknown: each register of the RTL by a deposit, and each kit flop by a change of its timing notifier, because a deposit cannot reach the state inside the cell's primitive. The sequencer's RST_N input is made unknown for the same time, although the host holds the pin low, and returns to 0 with the rail. Icarus clears a flop only at a falling edge of its reset, so that return stands for the reset level that holds the flops while the rail comes up. The bench checks that the flops' outputs are unknown once the rail is off. While RST_N is low and the rail is on, every output is checked against its reset level each 0.5 ns, MATCH and ADDR included, and every change of a word line is checked as it happens. Nothing is checked at the pins while the rail is off, and the array model is not stepped, because the edge gates on VDD then hold the array idle and READY and HIT low. After the release the usual checks apply at every falling edge, so the first command must be registered at the end of the first slot. In one run of the bench with the phase counter's reset made synchronous, this case alone failed. The case runs last, because its deposits changed the count of checks, though no result, of a case that followed it in Icarus.

The reset test (`benches/logic/tcam_seq_reset.sv`) drives RST_N from 1 to 0 with the clock stopped and every input unknown. It counts the unknown output bits in reset, after the release and at every falling edge of the five slots that follow (idle, write, search and invalidate). It then resets again in P1 of a write, makes the inputs unknown, and checks in reset and over four more slots. Each bit is tested with `^bit === 1'bx`, because `$isunknown` gives wrong answers in Icarus 13.

`signoff sim signoff/tcam.toml logic --corner tt` on commit 5233907 printed `failures = 0` (250,669 checks on the RTL and 252,969 on the gate netlist, of which 2,859 and 2,884 in `sleep_and_wake`) and `unknown_outputs = 0` (42 checks on each). The command took 8.0 s on one core. The `.ci/run` of 5ce0a72 printed the same counts.

Note that the RTL lowers MLP and raises MLC at the same clock edge, and the simulation has no delays, so this bench cannot show which of the two moves first. At the array, MLC comes from a NOR gate with MLP at one input, so it cannot rise before MLP has fallen.

## Sequencer place and route

The sequencer goes through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform `ihp-sg13g2`) from its RTL to a routed, filled and extracted layout. Run it with:

    make flow

`flow/run.py` runs the flow's `finish` target on two threads with `flow/config.mk` and `flow/tcam_seq.sdc`, and writes everything into `build/flow/`, or into `$SIGNOFF_DIR` when `signoff` runs it as the `flow` bench. It names each stage as it starts, reads the final reports and metrics, and prints three figures. It exits non-zero, with no figure, when the flow fails or a report is missing or unreadable.

| Figure | Meaning |
|---|---|
| `violations` | Detailed-route DRC errors and antenna violators after the router's last pass, plus the max slew, capacitance and fanout violators of the final timing report |
| `slack_slow` | Worst setup, hold, recovery or removal slack at the slow corner (1.08 V, 125 C), ns |
| `slack_fast` | The same at the fast corner (1.32 V, -40 C), ns |

Timing is taken after routing, on the flow's own extraction, with `set_timing_derate -early 0.95` and `-late 1.05` in force. The kit has typical RC only. The stock final report gives only the worst slack over both corners, so `flow/corner_slack.tcl` runs in the same session and reports each corner's setup and hold apart. The script checks that the worst of those matches the flow's own worst setup and hold slack, and that the final constraints still carry the derate.

Note that the flow synthesises the RTL itself, onto the slow library with every drive strength. Its netlist is not the gate netlist from `syn/tcam_seq.tcl` that the whole-macro benches simulate on transistors. It keeps the sixteen word-line gates as submodules, as the RTL asks.

### Constraints

The clock is `CLK` at 400 MHz (2.5 ns). The host is taken to run on the same clock edge. No register in the array takes the sequencer's lines, so they get the same output budget as the host's.

| Ports | Constraint | Reason |
|---|---|---|
| Every input, `CLK` included | driven by `sg13g2_buf_1` | The host's registers and clock buffer and the sense latches' output stages are taken as unit-drive cells |
| `RST_N`, `OP`, `DATA`, `CARE`, `WORD` | input delay 0.2 to 0.75 ns | The host launches commands on the same edge. `RST_N` is timed too, although the host releases it with the clock stopped |
| `MLSO` | input delay 0.2 to 1.25 ns | The sense latches settle in P2 behind `LE` and its edge gate, and hold through P3. Half the period is budgeted for them |
| `READY`, `MATCH`, `HIT`, `ADDR` | output delay 0.5 ns | A fifth of the period for the host's setup time and wire |
| `KEY`, `D1`, `D2`, `WL`, `WE`, `SE`, `MLP`, `MLC`, `LE` | output delay 0.5 ns | A fifth of the period for the edge gates and the drivers behind them |
| Every output | load 15 fF | 50 um of wire (10 fF, as in the macro netlist) and one kit gate input |

Four settings differ from the platform's defaults. The platform's routing tracks miss the cells' grid, which has been seen to triple the routing time on this machine, so the tracks are put on it (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and FastRoute reserves 30% of every layer. Detailed routing then converged in four passes. The clock tree uses clusters of at most 8 sinks and a buffer every 50 um, because the library limits every cell to a fanout of 8. With 100 um the root buffer drove all 16 leaf buffers. The fill uses no decap cells, since they break the Metal1 spacing rule M1.b.

### Results

`signoff sim signoff/tcam.toml flow --corner tt` on commit 8e4705a, with an empty `HOME`, printed the figures below, and the `.ci/run` of 5ce0a72 printed the same. The run took 64 s of wall time and 85 s of CPU time on two threads. Earlier runs of the same configuration printed the same figures.

| Row of the specification | Limit | Figure | Binding path |
|---|---|---|---|
| Routed with no violation (`flow_routed`) | 0 | 0 | |
| Slack at the slow corner (`flow_slack_slow`) | at least 0 ns | 0.169 ns | removal of `RST_N` (setup 0.182 ns, `OP[1]` to `KEY[9]`) |
| Slack at the fast corner (`flow_slack_fast`) | at least 0 ns | 0.114 ns | hold within the phase counter |

The flow times the cells at the slow corner's full supply, 1.08 V. On the chip the sequencer runs from the switched rail, which at ss_cold sits 1.14% below VDDL on average and dips up to 4.02% below it at the clock edges (`sleep_rail` in the `.ci/run` of 5ce0a72), so the slow slack of 0.169 ns, 6.8% of the period, is taken at a slightly higher supply than the logic sees. The 5% late derate on every cell stands in part for that difference. No timing run at the lower rail was made.

The layout is 160.7 um square, with a core of 15,154 um2 at 54% utilisation. It holds 525 cells: 63 flops, 208 logic gates and inverters, 232 buffers from the flow's port buffering and repair, and 22 clock-tree cells.

## Planted faults

`signoff run` applies each planted fault to a copy of the project and reruns the item that it names. A run counts the fault caught only when that item fails. All four were caught in the `.ci/run` of 5ce0a72.

| Fault | Patch | Configuration and item |
|---|---|---|
| The charging controller's PMOS M2 is drawn and netlisted at the minimum length of 0.13 um in place of 0.3 um. The charger gives about twice its current, and a line that misses by one bit settles above the controller's threshold | `tests/faults/charger_minimum_length.patch` | `tcam.toml`, `fail_rate_1v08` (0.011 to 1 at every point with the fault) |
| Both gates of the search-line driver's SLB output inverter are wired to N1, the node that drives SL, so SLB follows SL and a matched word that stores a 1 under a key bit of 1 misses | `tests/faults/slb_stage_on_sl_node.patch` | `tcam_word.toml`, `match_decision` (1 at every point with the fault) |
| The Via2 that takes the match line from the cells' Metal2 up to the controller's Metal3 is left out of the layout script | `tests/faults/match_line_via_missing.patch` | `tcam_word.toml`, `lvs` |
| The priority encoder's loop counts up, so ADDR gives the highest matching word | `tests/faults/priority_loop_counts_up.patch` | `tcam.toml`, `logic_bench` (`failures = 3736` with the fault) |

The charger fault changes the schematic and the layout script alike, as a sizing slip in the controller would, so the word's LVS still matches and its extraction keeps the schematic's net names. In `signoff sim` runs of a copy of 2fc2380 with the fault applied, the critical row's margin stayed above its bar (331 to 671 mV at the ten points), so `margin_1v08` alone would pass it. Its latches decided the missing word as a match at 18 of the 20 points with WIN high or low (`wrong` = 2, at ss_cold too), so `mismatch_1v08` catches it as well, and so does `search_corners`, with 26 wrong bits at sf_cold. The search-line driver fault was caught by `margin_1v08` until it moved to the drawn word's bench, which drives the word's search lines through the same drivers and costs six short runs in place of eleven runs of the critical row. The word's bench measures its line's crossing only when the line crosses, so that the fault fails the decision rather than voiding the run.

## Run time

Every bench runs ngspice on one thread, with the KLU solver, `reltol=3e-3` and `vntol=1e-5`. Against the default solver and tolerances, these settings moved the `critical` margin at tt by less than 1 mV in the first cut's runs. The whole-macro decks print at 100 ps with the internal step capped at 40 ps, because a 100 ps step let the solver flip idle cells at a word-line edge at ff_hot (see `doc/failures.md`). A 60 ps cap, tried on the search deck at ff_hot, ran 11% faster and moved its margin by 2.2 mV, and was not kept. `critical` steps at 40 ps, which moves its margin by 0.6 mV against 20 ps.

The `.ci/run` of 5ce0a72 took 23 minutes of wall time on eight cores. The sum of each simulation's wall time, with eight running at once, was 137.4 core-minutes in `signoff run signoff/tcam.toml`, 6.9 more in its planted faults and under a minute in the two drawn configurations, about 146 core-minutes in all against the budget of 150:

| Bench | Runs | Each | Total (core-minutes) |
|---|---|---|---|
| `critical` | 220 | 18 to 33 s | 79.7 |
| `search` | 6 | 5.8 to 6.3 min | 35.8 |
| `standby` | 1 | 7.3 min | 7.3 |
| `sleep_rail` | 1 | 5.4 min | 5.4 |
| `race_model` | 11 | 21 to 26 s | 4.3 |
| `energy` | 1 | 3.3 min | 3.3 |
| `flow` | 1 | 97 s on two threads | 3.2 |
| `logic` | 1 | 7 s | 0.1 |
| planted faults of `tcam.toml` | 13 | | 6.9 |

With eight runs at once each run is slower than alone: a `critical` run at ss_cold took 16 to 21 s alone against 21.7 s on average in the CI run. Only about 4 core-minutes are left, which is less than the spread of the same work from one run to the next on this machine, so a slow run can go over. On two cores the same 146 core-minutes would take about 73 minutes, an estimate that no run has measured.

The `.ci/run` of b93259b, with the whole-macro benches as plain decks, took 19 minutes on eight cores and about 124 core-minutes by the same count: `critical` 68.2, `search` 31.0, `standby` 5.6, `sleep_rail` 4.2, `race_model` 4.0, `energy` 2.6, `flow` 1.3 minutes on two threads, `logic` 0.1, the planted faults of `tcam.toml` 4.4 and the two drawn configurations 1.1. Every figure that this README and the datasheet give from the run of 5ce0a72 came out the same to the digits given, in the tables of the critical row, the race model, the mismatch spreads and the replica, the rows and design figures of the datasheet, the rail and wake figures, the logic bench's counts, the flow's figures and the areas; the search bench's `margin`, which no row reads, moved by under 0.001 mV (see Benches). Most of the 22 core-minutes between the two runs are in `critical`, whose deck did not change, so they are the spread from one run to the next and not a gain of the plain decks.

The `.ci/run` of 02ff6c6, with the sequencer's gate netlist in `search` and `energy`, took 163 core-minutes (`search` 61.9 and `energy` 5.2 of them). Since 8d8f639 the sequencer of those two decks runs in Icarus (see Sequencer in cosimulation), which takes 3,494 transistors out of them, and the switched rail is judged by `sleep_rail` at ss_cold. The figures stayed within a few millivolts and 0.4%:

| Figure | Gate netlist, `.ci/run` of 02ff6c6 | Sequencer in Icarus, `.ci/run` of 5ce0a72 |
|---|---|---|
| `search` margin, tt, ss_cold, sf_cold, fs_hot, ff_hot (mV) | 652.4, 704.3, 647.8, 545.5, 550.4 | 652.1, 705.9, 647.6, 545.3, 552.9 |
| `search` margin, tt, 1.0 V (mV) | 592.7 | 594.7 |
| `search` run, each | 10.0 to 10.9 min | 5.8 to 6.3 min |
| `energy` `per_search` (pJ) | 1.864 | 1.870 |

Every whole-macro run printed `errors = 0`. The search energy rose by 0.007 pJ: 0.003 pJ in P0, 0.001 pJ in P1 and 0.003 pJ in P2 and P3, while the window stayed at 1.212 ns. The sequencer's outputs now come as straight 90 ps ramps, and the figure depends on those edges: with 150 ps edges, in one more `signoff sim` run of the cosimulated deck on 5a3d4bf, it came to 1.861 pJ.
