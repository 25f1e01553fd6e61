# Davlo

Davlo is a 16-word by 16-bit ternary CAM macro for the always-on sensor hub of a wearable. It matches packed sensor-event codes against stored wake rules, so that the application core can sleep. It is built on IHP SG13G2 with sg13_lv transistors, for a supply of 1.08 to 1.32 V over -20 to 85 C, and returns the 4-bit address of the lowest matching word at 100 MHz.

The match lines use selective charging. Every line is pre-discharged, then test-charged for one 2.5 ns phase by its seven-transistor controller. Only the lines that cross the controller's inverter threshold keep charging, and a line that misses stops and is discharged by its own conducting compare stack. Search lines are driven straight from the key, with no precharge phase, so only the key bits that change between searches toggle.

```
        DATA CARE WORD OP   CLK  RST_N          SLEEP
               |             |      |             |
       +-------v-------------v------v--+    +-----v------+
       | tcam_seq (kit cells, on VDDS) |<---| tcam_sleep |<--- VDDL
       |  slot counter, command and    |    | header and |
       |  data register, write codes,  |    | MIM decap  |
       |  match register, encoder      |    +------------+
       +--+------+-----+-------+-------+---> MATCH ADDR, READY HIT (clamped)
      KEY D1,D2 SE,WE  WL  MLP MLC LE      ^ MLSO[15:0]
          |      |     |   |  edge gates on VDD, clamped while
          |      |     |   |  SLEEP is high or RST_N is low
   +------v------v--+  |   |               |
   | tcam_sldrv x16 |  |   |               |
   | tcam_wrdrv x16 |  |   |               |
   +--+----------+--+  |   |               |
   SL,SLB    BL1,BL2   |   |               |
   +--v----------v-----v---v---------------+-----+
   | 16 x tcam_word: 16 x tcam_cell on ML,       |
   |                 tcam_mlctrl, tcam_mlsa      |
   +---------------------------------------------+
```

## Results

The figures below were simulated in ngspice by `signoff run signoff/tcam.toml` and `signoff run signoff/tcam_word.toml` within one `.ci/run` on a clean clone of commit c1f5a43, 2026-12-22. Earlier clean-clone runs of 93dbc53 and 1e7910a, whose circuits and benches are the same, printed the same figures. The run of 1e7910a failed only its planted-fault check, because the fault then sat in the drawn controller (see Planted faults). Word 0 of the array and the critical row's margin pair are the drawn word, extracted (capacitance only); the other words are schematic words that carry the drawn word's extracted match-line wiring (21.7 fF). Every other block is a schematic netlist with estimated wire loads.

| Row of the specification | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Correct address at 100 MHz, whole array (`search_typical`) | 0 wrong bits | 0 wrong bits, worst margin 995 mV | tt | array with the extracted word 0 |
| Correct address at 100 MHz, every corner (`search_corners`) | 0 wrong bits | 0 wrong bits at every corner, worst margin 852 mV (ss_cold), 817 mV (sf_cold), 857 mV (fs_hot), 1072 mV (ff_hot) | all five | array with the extracted word 0 |
| Sensing margin at the end of test-charge, 1.08 V (`margin_1v08`) | at least 200 mV | 809.6 mV at ss_cold, 85 C, the lowest of the ten corner and temperature runs | all five, -20 and 85 C | two extracted words |
| Wrong decisions of the critical row (`mismatch_1v08`) | 0 in 100 samples | 0 in 100 samples at -20 C and 0 in 100 at 85 C | ss_cold | schematic words |
| Search energy (`search_energy`) | at most 4 pJ | 2.68 pJ | tt | array with the extracted word 0 |
| Search energy, stretch (`search_energy_stretch`) | at most 2.5 pJ | 2.68 pJ, not met | tt | array with the extracted word 0 |
| Standby current (`standby_current`) | at most 2 uA | 1.25 uA (VDD 1.12 uA, VDDL 0.13 uA) | ff_hot | array with the extracted word 0 |
| Correct function at 1.0 V, stretch (`search_1v0`) | 0 wrong bits | 0 wrong bits, worst margin 770 mV | tt, 1.0 V | array with the extracted word 0 |
| Sense failure rate, model agreement | 1e-6, 25 mV | not built | | |

The project's own row `margin_schematic_1v08` holds the schematic words of the critical row to the same 200 mV, since fifteen of the sixteen words in the array are schematic. Their lowest margin was 808.0 mV (ss_cold, 85 C).

The critical row at 1.08 V, in mV, from the drawn words. `threshold` is the matched controller's inverter threshold, taken in the same run where its output crosses the charging line, and the two distances are each line's from it at the MLC fall.

| Corner | Temperature | margin | threshold | matched line above it | miss line below it | margin, schematic words |
|---|---|---|---|---|---|---|
| tt | -20 C | 871.9 | 706.3 | 355.8 | 516.0 | 872.3 |
| tt | 85 C | 854.6 | 645.3 | 389.0 | 465.6 | 851.2 |
| ss_cold | -20 C | 850.3 | 754.7 | 288.8 | 561.5 | 850.6 |
| ss_cold | 85 C | 809.6 | 697.4 | 287.6 | 522.0 | 808.0 |
| sf_cold | -20 C | 815.8 | 741.7 | 325.7 | 490.0 | 818.4 |
| sf_cold | 85 C | 823.2 | 685.7 | 364.2 | 459.0 | 822.5 |
| fs_hot | -20 C | 900.3 | 669.1 | 386.1 | 514.3 | 898.7 |
| fs_hot | 85 C | 863.2 | 606.8 | 407.2 | 456.0 | 856.9 |
| ff_hot | -20 C | 872.6 | 658.4 | 411.7 | 460.9 | 874.2 |
| ff_hot | 85 C | 863.2 | 601.4 | 457.1 | 406.1 | 861.8 |

In the 100 mismatch samples at ss_cold, 1.08 V, the schematic words' margin had a mean of 847.6 mV and a spread (one sigma) of 13.8 mV at -20 C, with a lowest sample of 796.5 mV, and 805.7, 12.7 and 772.3 mV at 85 C. The drawn words, which carry the same mismatch draws in those runs but are not the row's subject, made no wrong decision either (lowest margin 776.7 mV at 85 C). The matched line's distance above the threshold is the tighter side: its lowest sample was 237.0 mV at 85 C (spread 17.6 mV), against 470.1 mV for the miss line below it.

The drawn word alone (`word`, in `signoff/tcam_word.toml`) crosses its controller's threshold 1.47 ns after MLC rises at ss_cold, -20 C, and 1.62 ns at 85 C, against the plan's 1.7 ns, and 1.01 ns at tt, 1.2 V. Its match line carries 21.7 fF of wiring against the 16 fF that the schematic words carried before. The charger M2 was widened from 0.3 to 0.45 um to hold the crossing budget on the drawn line (see `doc/failures.md`), and this raised the search energy from 2.01 to 2.68 pJ, over the stretch bar of 2.5 pJ.

Search energy at tt, 1.2 V, is 0.47 pJ in P0 (the search lines), 1.71 pJ in P1 (the test charge of all sixteen lines) and 0.51 pJ in P2 and P3, per search. The switched logic rail dropped by 0.79% on average and 4.22% at its deepest at ss_cold, at 400 MHz with the sequencer's gate netlist on transistors behind the header (0.70% to 0.94% and 2.7% to 4.2% over the five corners). The budget is 2% and 5% at ss_cold.

The rows that are not met, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

Only one word is drawn. Sixteen such words would make an array of about 116 by 82 um, so the header's two MIM capacitors (70 by 70 um each) would take about as much area again.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `CLK` | in | Sequencer clock, 400 MHz, four cycles per operation slot |
| `RST_N` | in | Asynchronous reset of the sequencer, active low. Clears the match register and clamps the array idle. The table is kept |
| `SLEEP` | in | High: the logic's rail is switched off and the array is clamped idle. The table and the sense latches are kept |
| `OP[1:0]` | in | 00 idle, 01 search, 10 write, 11 invalidate (writes the never-match state into the word) |
| `DATA[15:0]` | in | Search key, or the word to write |
| `CARE[15:0]` | in | Write: a bit with care 0 is stored as X. Search: all ones |
| `WORD[3:0]` | in | Word written or invalidated |
| `READY` | out | High in the last cycle of a slot. The inputs are registered at the rising edge that ends it. Held low while SLEEP is high or RST_N is low |
| `MATCH[15:0]` | out | Match vector of the last search. An invalidated word never matches. Undefined while SLEEP is high |
| `HIT` | out | Any bit of `MATCH` set. Held low while SLEEP is high or RST_N is low |
| `ADDR[3:0]` | out | Lowest set bit of `MATCH`, 0 when `HIT` is low. Undefined while SLEEP is high |
| `VDD`, `VDDL`, `VSS` | supply | Array and periphery, logic (tied to the same voltage as VDD, measured apart), ground |

## Timing

A slot is four CLK cycles, P0 to P3 (10 ns at 400 MHz).

| Cycle | MLP | MLC | LE | Search slot |
|---|---|---|---|---|
| P0 | 1 | 0 | 0 | Key on SL/SLB, match lines held at 0 |
| P1 | 0 | 1 | 0 | Every line test-charged; a matched line crosses the inverter threshold |
| P2 | 0 | 0 | 1 | Lines above threshold charge to VDD, the rest discharge; latches transparent |
| P3 | 0 | 0 | 0 | Latches hold |

`MATCH`, `HIT` and `ADDR` change at the rising edge that ends the search slot, so a write or invalidate in the next slot does not change that result. A write drives the bitlines for the whole slot and raises the word line in P1 and P2. The sequencer turns DATA and CARE into two codes per column (D1 for a stored 0, D2 for a stored 1, neither for x, both for an invalidate), and holds them low outside write slots. Outside write slots the bitlines float. In idle slots MLP stays high and SL/SLB are low, so the clock can be stopped after one idle slot.

## Sleep, wake and power-up

The sequencer runs on VDDS, a rail switched from VDDL by `tcam_sleep`: a 300 um long-L header PMOS, a 20 um trickle device that turns on first, and 14.7 pF of MIM capacitance on the rail. The array, its drivers, controllers and sense latches stay on VDD and keep the table. Kit gates on VDD clamp the array idle (MLP high, every other phase line, enable and word line low) while SLEEP is high or RST_N is low, so the flops can come up in any state without reaching the array.

The host must follow these rules:

- To sleep, stop the clock after an idle slot, lower RST_N, then raise SLEEP.
- To wake, lower SLEEP with RST_N still low and the clock stopped, wait at least 30 ns (t_wake), then raise RST_N and start the clock. The first command is registered at the end of the first slot after the reset.
- Ignore MATCH and ADDR from SLEEP rising until READY rises after the wake.
- After power-up the table is undefined, so invalidate all sixteen words before the first search.
- A reset that interrupts a write leaves that word undefined, so rewrite or invalidate it.

| Wake figure (`standby` bench, ff_hot in the `.ci/run` of the Results, ss_cold in one `signoff sim` run at that corner on c1f5a43) | ss_cold | ff_hot |
|---|---|---|
| Rail within 2% of VDDL after SLEEP falls | 20.1 ns | 9.1 ns |
| Peak current from VDDL | 2.73 mA | 6.30 mA |

The 30 ns rule leaves about 9 ns of room after the main header is fully on at ss_cold (21.1 ns after SLEEP falls in the header's own wake bench, see `doc/crossings.md`). The ss_cold run drew 0.05 uA in sleep. Its VDDL current read -0.5 nA, a small current flowing back into the VDDL source.

## Layout

One word is drawn by `layout/tcam_word.py` with the kit's device PCells: sixteen bits in a row 5.1 um high, bit 0 next to the charging controller and sense amplifier at the right end. The word is 116 um by 5.4 um, 625 um2 (`tcam_word.area_um2` in the run of c1f5a43 under Results), of which each bit takes 6.4 um by 5.1 um. `make word` renders the picture below from the script's GDS.

![The controller end of the drawn word: bits 1 and 0, the charging controller and the sense amplifier](doc/tcam_word.png)

A bit is two halves, each one SRAM latch with its compare stack, the second mirrored onto the first, so the two stacks that SL and SLB drive are drawn alike and load the match line equally. Each half keeps its sources on its two sides, where the mirrored neighbour shares the supply strap, so plain tiling gives mirrored neighbours on both sides of every bit. The match line runs on Metal2 along the row and climbs to Metal3 at the gap before the controller. Bitlines and search lines cross the row on Metal3, as the array's columns will, and the word line is the access devices' gate poly, contacted on Metal1 past bit 15. It is not strapped, since it switches only in write slots. VDD and VSS are Metal1 rails with well ties along the top and bottom edges. The controller sits first past bit 0, with its inverter and charger next to the line's end and away from the cells, and the sense amplifier follows it.

`signoff/tcam_word.toml` (kind analog) checks the drawn word at tt, ss_cold and ff_hot: the kit's DRC deck, LVS against `spice/tcam_word.spice` with its leaf cells, C-only extraction, and the `word` bench on the extraction. Its binding row holds the matched all-care line's crossing of its controller's threshold to the plan's 1.7 ns after MLC rises, at 1.08 V, -20 and 85 C, at each of the three corners. A second row requires the word's own sense amplifier to decide that line as a match.

In `signoff/tcam.toml` the word has its `layout` key and runs extracted wherever a deck names `tcam_word`: word 0 of the array in `search`, `energy` and `standby`, and the margin pair of `critical`. The other fifteen words of the array, and the decision pair of `critical`, are `tcam_word_schematic`, the same schematic with the drawn word's extracted match-line wiring lumped on its line in place of the former 16 fF estimate. The extraction names an inner net of word 0 as `x3_d1`, so the deck generator writes word 0's initial conditions with those names.

The replica line of the replica-timed window is drawn by the same script, run with `--replica`. It keeps the word's sixteen bits, so its line has the word's wiring and neighbours, but in every half bit the data device's gate poly is tied across to the VSS side strap in place of the latch node, so no compare stack can conduct. Past bit 0 the word's controller and sense amplifier are replaced by the six devices of `tcam_rctrl`. The pre-discharge device and the charger sit next to the line's end, as in the word, followed by the inverter that drives the charger's gate from MLC and, last, the detector. The line's Metal3 ends at the charger's drain, and a Metal1 track takes it on to the detector's gate. It carries 20.7 fF of extracted wiring, against the word's 21.7 fF. The periphery is 5.45 um wide, and the replica is 109 um by 5.4 um, 587 um2 (`tcam_replica.area_um2`). WL is still a pin, which the array ties low.

`signoff/tcam_replica.toml` (kind analog) checks the replica at tt, ss_cold and ff_hot with the kit's DRC deck, LVS against `spice/tcam_replica.spice` with its leaf cells, C-only extraction and the `replica` bench. Its binding row requires DETB, the detector's output, to fall within 1.6 ns of MLC rising at the replica, at 1.08 V, -20 and 85 C. At the slow corner MLC reaches the controllers about 0.4 ns into P1, and the latch and MLC gate after the detector take about 0.3 ns, so the window still ends within P1 there. `signoff run signoff/tcam_replica.toml` on commit 5ce487a, after `make clean` and `make all`, passed DRC with no violation, matched 262 devices and 102 ports in LVS, and printed the figures below.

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

You need the tools on the `chip` machine (ngspice, xschem, Yosys, Icarus Verilog, KLayout), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Run the main job, the whole macro searched on transistors at the typical corner:

    make search

Pass the project's own tests, as CI does (`make` installs the Python packages that they import, from `requirements.txt`):

    make test

`make all` netlists the eight leaf cells from `xschem/`, draws the word and the replica line (`layout/tcam_word.py`, see Layout), synthesises `rtl/tcam_seq.sv` onto the kit's standard cells, converts the gate netlist to SPICE, and writes the initial states of the whole-macro benches into `build/`. The word, array and macro netlists above the leaf cells are hand-written in `spice/`. `make word` draws the word into `build/layout/`, renders `doc/tcam_word.png` from it, extracts it with `signoff extract`, and writes the schematic word with the extracted match-line wiring (`scripts/word_schematic.py`). `make replica` draws the replica line, writes its schematic for LVS and extracts it. `.ci/run` builds everything from a clean clone, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, runs `make test` and prints its wall time and core count.

`make crossings` runs the shortest bench of each block at the corner crossings of the specification's ranges, outside CI, through `signoff/crossings/tcam.toml`. Its results are in `doc/crossings.md`. They were taken before the word was drawn and the charger widened, and have not been run again since.

## Benches

| Bench | Circuit | Prints |
|---|---|---|
| `search` | The whole macro with the sequencer's gate netlist behind the sleep header. Two writes of word 5 and a rewrite of word 13 through the write drivers (every column is written 0, 1 and x), an invalidate of word 13 and a search that must miss it, five searches in all at 100 MHz (`tests/cases/search.txt`) | `errors` (wrong stored bits, match, hit and address bits), `margin` (worst matched minus missed match line at the MLC fall, mV), `rail_drop` and `rail_droop` (average and deepest drop of VDDS, % of VDDL) |
| `critical` | Two copies of the drawn word, extracted: one all-care matched word and one missing by one bit. Beside them the same two words on schematic devices with the drawn word's match-line wiring, their search-line drivers, the sequencer's flop cells and inverter for MLP, MLC and LE, the array's edge gates, and the phase-line load of twelve more controllers and sense amplifiers. One slot, with eight key bits toggling from the previous search and every latch starting on the wrong decision | `margin` (drawn words, mV), `wrong` decisions (schematic words), `margin_schematic`, `wrong_drawn`, and `threshold`, `match_above` and `miss_below` (mV), each drawn line's distance from the matched controller's threshold |
| `energy` | The whole macro, one matched word and fifteen words one bit off, eight key bits toggling at each search (`tests/cases/energy.txt`) | `per_search` (pJ from VDD, three searches after the first), and its parts in P0 (search lines), P1 (test charge) and P2 to P3 |
| `word` (in `signoff/tcam_word.toml`) | The drawn word alone, extracted, every bit cared and matching, behind the array's edge gates and sixteen search-line drivers, with the gate loads of fifteen more words | `cross_time` (ns from MLC rising at the controller to the matched line crossing its controller's threshold), `v_match` at the MLC fall, `wrong` (the latch's decision 0.7 ns after LE falls, with ML pre-discharged again) |
| `replica` (in `signoff/tcam_replica.toml`) | The drawn replica line alone, extracted, behind the array's edge gates for MLP and MLC and sixteen search-line drivers, with the gate loads of the sixteen words. MLC is high for 1.9 ns | `det_time` (ns from MLC rising at the replica to DETB falling), `v_det` (the line at that instant, mV) and `v_stop` (the line 0.5 ns after MLC falls, mV), printed only if DETB was high before MLC rose |
| `standby` | The whole macro asleep after an idle slot, with the clock stopped, RST_N low and the logic's rail empty. It then wakes with the flops that reach the array preset high, leaves reset after 30 ns and searches once (`tests/cases/standby.txt`) | `idd`, `idd_vdd` and `idd_vddl` (uA), `t_wake` (ns), `wake_peak` (mA); any array line that leaves its idle level before the reset is released counts in `errors` |

The three whole-macro decks are written by `scripts/deck.py` from their case files, and `make test` checks that the committed decks are current. Every deck starts from initial conditions on its storage nodes, without an operating point. A search or energy run starts in the last cycle of an idle slot, with the sequencer's phase preset to P3, so the first command is registered at the first clock edge (2.5 ns). SLEEP and RST_N are driven straight from their sources, because the first step of a `uic` run pulls a pin behind a resistor to about half the supply. The standby deck's sleep current is taken with the logic's rail empty, so the whole supply sits across the header and the VDDL figure is an upper bound. The VDD current is still falling slowly over the averaging window (1.13 uA over 20 to 30 ns and 1.09 uA over 30 to 40 ns, in a separate 41 ns run of the ff_hot deck), so the 20 to 40 ns average is above the settled value too.

Block benches in `benches/blocks/` cover the sleep header at 400 MHz (`sleep_rail`) and through a wake (`sleep_wake`), and one column of write drivers and cells (`write`). They run through `make crossings`.

Instance lines with more than 99 nodes carry their supplies first. ngspice 45 can read a later node as a parameter of the same name (`VDD` against `vdd`), which left the first cut's word supply floating. `scripts/netlist_nodes.py` finds such nodes, and `make test` runs it on every netlist and deck, and checks every pin of the hand-written array and macro against its net.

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

The reset test (`benches/logic/tcam_seq_reset.sv`) drives RST_N from 1 to 0 with the clock stopped and every input unknown. It counts the unknown output bits in reset, after the release and at every falling edge of the five slots that follow (idle, write, search and invalidate). It then resets again in P1 of a write, makes the inputs unknown, and checks in reset and over four more slots. Each bit is tested with `^bit === 1'bx`, because `$isunknown` gives wrong answers in Icarus 13.

`signoff sim signoff/tcam.toml logic --corner tt` on commit 96973f8 printed `failures = 0` (247,810 checks on the RTL and 250,085 on the gate netlist) and `unknown_outputs = 0` (42 checks on each). The command took 6.2 s on one core.

Note that the RTL lowers MLP and raises MLC at the same clock edge, and the simulation has no delays, so this bench cannot show which of the two moves first on silicon.

## Planted faults

`signoff run` applies each planted fault to a copy of the project and reruns the item that it names. A run counts the fault caught only when that item fails.

| Fault | Patch | Configuration and item |
|---|---|---|
| Both gates of the search-line driver's SLB output inverter are wired to N1, the node that drives SL, so SLB follows SL and a matched word that stores a 1 under a key bit of 1 misses | `tests/faults/slb_stage_on_sl_node.patch` | `tcam.toml`, `margin_1v08` (0.004 to 0.015 mV at every corner with the fault) |
| The Via2 that takes the match line from the cells' Metal2 up to the controller's Metal3 is left out of the layout script | `tests/faults/match_line_via_missing.patch` | `tcam_word.toml`, `lvs` |
| The priority encoder's loop counts up, so ADDR gives the highest matching word | `tests/faults/priority_loop_counts_up.patch` | `tcam.toml`, `logic_bench` (`failures = 3736` with the fault, in a copy of 96973f8) |

The circuit fault used to sit in the charging controller (the pre-discharge NMOS's gate on MLC in place of MLP). Now that the controller is drawn, a slip in its schematic alone no longer reaches the extracted word that the margin is taken from: the word's LVS fails, its extraction loses the schematic's net names, and the critical row's runs stop, which is no catch. The fault moved to the search-line driver, which is not drawn and feeds both word pairs of the critical row. Milder slips in the controller were tried in the earlier design and were not caught, because the margin stayed at 716 mV or more: the gate of M5 on MLP, and W and L swapped on M3, M4 or M6. The planted fault of the race model is not built yet.

## Run time

Every bench runs ngspice on one thread, with the KLU solver, `reltol=3e-3` and `vntol=1e-5`. Against the default solver and tolerances, these settings moved the `critical` margin at tt by less than 1 mV in the first cut's runs. The whole-macro decks print at 100 ps with the internal step capped at 40 ps, because a 100 ps step let the solver flip idle cells at a word-line edge at ff_hot (see `doc/failures.md`). `critical` steps at 40 ps, which moves its margin by 0.6 mV against 20 ps.

In the `.ci/run` of c1f5a43 above, on eight cores, the simulations took about 120 core-minutes in all: 52 for the six `search` runs (8.4 to 9.1 minutes each, 95 ns), 55 for the 210 `critical` runs (14 to 19 s each, with four words in place of two), 4 for `energy`, 6 for `standby`, about 3 for the planted circuit fault's ten `critical` runs and under a minute for `tcam_word.toml`. The whole `.ci/run` took 22 minutes of wall time and 120 core-minutes. The same work took 133 core-minutes of simulation and 25 minutes in the run of 93dbc53. At 133 core-minutes, about 10% of the budget of 150 is left, which is less than the spread that the same work has shown from one run to the next on this machine (up to a third), so a slow run can go over the budget. On two cores, 137 core-minutes is a little over an hour.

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

`signoff sim signoff/tcam.toml flow --corner tt` on commit 8e4705a, with an empty `HOME`, printed the figures below. The run took 64 s of wall time and 85 s of CPU time on two threads. Earlier runs of the same configuration printed the same figures.

| Row of the specification | Limit | Figure | Binding path |
|---|---|---|---|
| Routed with no violation (`flow_routed`) | 0 | 0 | |
| Slack at the slow corner (`flow_slack_slow`) | at least 0 ns | 0.169 ns | removal of `RST_N` (setup 0.182 ns, `OP[1]` to `KEY[9]`) |
| Slack at the fast corner (`flow_slack_fast`) | at least 0 ns | 0.114 ns | hold within the phase counter |

The layout is 160.7 um square, with a core of 15,154 um2 at 54% utilisation. It holds 525 cells: 63 flops, 208 logic gates and inverters, 232 buffers from the flow's port buffering and repair, and 22 clock-tree cells.
