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

Every figure below comes from the schematic netlists with estimated wire loads, simulated in ngspice by `signoff run signoff/tcam.toml` within one `.ci/run` on a clean clone of commit a9dfc0a, 2026-12-22. An earlier clean-clone run of 8e48eaf, whose circuits and CI benches are the same, printed the same figures. None comes from an extracted layout yet, and the rows that the specification holds to the extracted word are listed as open for it.

| Row of the specification | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Correct address at 100 MHz, whole array (`search_typical`) | 0 wrong bits | 0 wrong bits, worst margin 1034 mV | tt | schematic |
| Correct address at 100 MHz, every corner (`search_corners`) | 0 wrong bits | 0 wrong bits at every corner, worst margin 848 mV (ss_cold), 899 mV (sf_cold), 781 mV (fs_hot), 1140 mV (ff_hot) | all five | schematic; the drawn word is not in the array yet |
| Sensing margin at the end of test-charge, 1.08 V (`margin_1v08`) | at least 200 mV | 722 mV at ss_cold, 85 C, the lowest of the ten corner and temperature runs | all five, -20 and 85 C | schematic words; the specification asks for the extracted row |
| Wrong decisions of the critical row (`mismatch_1v08`) | 0 in 100 samples | 0 in 100 samples at -20 C and 0 in 100 at 85 C | ss_cold | schematic |
| Search energy (`search_energy`) | at most 4 pJ | 2.01 pJ | tt | schematic |
| Search energy, stretch (`search_energy_stretch`) | at most 2.5 pJ | 2.01 pJ | tt | schematic |
| Standby current (`standby_current`) | at most 2 uA | 1.24 uA (VDD 1.11 uA, VDDL 0.13 uA) | ff_hot | schematic |
| Correct function at 1.0 V, stretch (`search_1v0`) | 0 wrong bits | 0 wrong bits, worst margin 728 mV | tt, 1.0 V | schematic |
| Sense failure rate, model agreement | 1e-6, 25 mV | not built | | |

The critical row at 1.08 V, in mV. `threshold` is the matched controller's inverter threshold, taken in the same run where its output crosses the charging line, and the two distances are each line's from it at the MLC fall.

| Corner | Temperature | margin | threshold | matched line above it | miss line below it |
|---|---|---|---|---|---|
| tt | -20 C | 904.6 | 597.3 | 424.4 | 480.2 |
| tt | 85 C | 823.8 | 538.9 | 398.7 | 425.1 |
| ss_cold | -20 C | 846.4 | 649.0 | 311.9 | 534.5 |
| ss_cold | 85 C | 722.0 | 586.8 | 243.4 | 478.7 |
| sf_cold | -20 C | 900.4 | 636.5 | 408.3 | 492.1 |
| sf_cold | 85 C | 849.2 | 578.7 | 408.0 | 441.2 |
| fs_hot | -20 C | 892.6 | 559.1 | 432.4 | 460.2 |
| fs_hot | 85 C | 781.7 | 502.7 | 376.7 | 405.0 |
| ff_hot | -20 C | 929.9 | 555.1 | 499.9 | 430.0 |
| ff_hot | 85 C | 885.0 | 501.6 | 509.3 | 375.7 |

In the 100 mismatch samples at ss_cold, 1.08 V, the margin had a mean of 842.8 mV and a spread (one sigma) of 16.6 mV at -20 C, with a lowest sample of 778.4 mV, and 718.5, 21.2 and 637.7 mV at 85 C. The matched line's distance above the threshold is the tighter side: its lowest sample was 168.7 mV at 85 C (spread 25.7 mV), against 412.8 mV for the miss line below it (spread 18.8 mV).

Search energy at tt, 1.2 V, is 0.42 pJ in P0 (the search lines), 1.22 pJ in P1 (the test charge of all sixteen lines) and 0.37 pJ in P2 and P3, per search. The switched logic rail dropped by 0.79% on average and 4.22% at its deepest at ss_cold, at 400 MHz with the sequencer's gate netlist on transistors behind the header (0.70% to 0.94% and 2.7% to 4.2% over the five corners). The budget is 2% and 5% at ss_cold.

The rows that are not met, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

The macro is not drawn yet, so no area is given. Note that the header's two MIM capacitors (70 by 70 um each) alone take about twice the estimated area of the cell array (80 by 56 um at a cell of 5 by 3.5 um).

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

| Wake figure (`standby` bench, ff_hot in the `.ci/run` of the Results, ss_cold in one run of `signoff sim` at that corner) | ss_cold | ff_hot |
|---|---|---|
| Rail within 2% of VDDL after SLEEP falls | 20.1 ns | 9.1 ns |
| Peak current from VDDL | 2.73 mA | 6.30 mA |

The 30 ns rule leaves about 9 ns of room after the main header is fully on at ss_cold (21.1 ns after SLEEP falls in the header's own wake bench, see `doc/crossings.md`). The ss_cold run drew 0.05 uA in sleep. Its VDDL current read -0.5 nA, a small current flowing back into the VDDL source.

## Using it

You need the tools on the `chip` machine (ngspice, xschem, Yosys, Icarus Verilog, KLayout), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

Run the main job, the whole macro searched on transistors at the typical corner:

    make search

Pass the project's own tests, as CI does (`make` installs the Python packages that they import, from `requirements.txt`):

    make test

`make all` netlists the six leaf cells from `xschem/`, synthesises `rtl/tcam_seq.sv` onto the kit's standard cells, converts the gate netlist to SPICE, and writes the initial states of the whole-macro benches into `build/`. The word, array and macro netlists above the leaf cells are hand-written in `spice/`. `.ci/run` builds everything from a clean clone, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, runs `make test` and prints its wall time and core count.

`make crossings` runs the shortest bench of each block at the corner crossings of the specification's ranges, outside CI, through `signoff/crossings/tcam.toml`. Its results are in `doc/crossings.md`.

## Benches

| Bench | Circuit | Prints |
|---|---|---|
| `search` | The whole macro with the sequencer's gate netlist behind the sleep header. Two writes of word 5 and a rewrite of word 13 through the write drivers (every column is written 0, 1 and x), an invalidate of word 13 and a search that must miss it, five searches in all at 100 MHz (`tests/cases/search.txt`) | `errors` (wrong stored bits, match, hit and address bits), `margin` (worst matched minus missed match line at the MLC fall, mV), `rail_drop` and `rail_droop` (average and deepest drop of VDDS, % of VDDL) |
| `critical` | One all-care matched word and one word missing by one bit, their search-line drivers, the sequencer's flop cells and inverter for MLP, MLC and LE, the array's edge gates, and the phase-line load of fourteen more controllers and sense amplifiers. One slot, with eight key bits toggling from the previous search and both latches starting on the wrong decision | `margin` (mV), `wrong` decisions, and `threshold`, `match_above` and `miss_below` (mV), each line's distance from the matched controller's threshold |
| `energy` | The whole macro, one matched word and fifteen words one bit off, eight key bits toggling at each search (`tests/cases/energy.txt`) | `per_search` (pJ from VDD, three searches after the first), and its parts in P0 (search lines), P1 (test charge) and P2 to P3 |
| `standby` | The whole macro asleep after an idle slot, with the clock stopped, RST_N low and the logic's rail empty. It then wakes with the flops that reach the array preset high, leaves reset after 30 ns and searches once (`tests/cases/standby.txt`) | `idd`, `idd_vdd` and `idd_vddl` (uA), `t_wake` (ns), `wake_peak` (mA); any array line that leaves its idle level before the reset is released counts in `errors` |

The three whole-macro decks are written by `scripts/deck.py` from their case files, and `make test` checks that the committed decks are current. Every deck starts from initial conditions on its storage nodes, without an operating point. A search or energy run starts in the last cycle of an idle slot, with the sequencer's phase preset to P3, so the first command is registered at the first clock edge (2.5 ns). SLEEP and RST_N are driven straight from their sources, because the first step of a `uic` run pulls a pin behind a resistor to about half the supply. The standby deck's sleep current is taken with the logic's rail empty, so the whole supply sits across the header and the VDDL figure is an upper bound. The VDD current is still falling slowly over the averaging window (1.13 uA over 20 to 30 ns and 1.09 uA over 30 to 40 ns, in a separate 41 ns run of the ff_hot deck), so the 20 to 40 ns average is above the settled value too.

Block benches in `benches/blocks/` cover the sleep header at 400 MHz (`sleep_rail`) and through a wake (`sleep_wake`), and one column of write drivers and cells (`write`). They run through `make crossings`.

Instance lines with more than 99 nodes carry their supplies first. ngspice 45 can read a later node as a parameter of the same name (`VDD` against `vdd`), which left the first cut's word supply floating. `scripts/netlist_nodes.py` finds such nodes, and `make test` runs it on every netlist and deck, and checks every pin of the hand-written array and macro against its net.

## Planted faults

`signoff run` applies each planted fault to a copy of the project and reruns the row that it names. A run counts the fault caught only when the row fails.

| Fault | Patch | Row |
|---|---|---|
| The gate of the controller's pre-discharge NMOS is tied to MLC in place of MLP, so it holds the match line low through the test charge | `tests/faults/predischarge_gate_on_mlc.patch` | `margin_1v08` (16 to 25 mV at every corner with the fault) |

Milder slips in the controller were tried first and were not caught, because the margin stayed at 716 mV or more: the gate of M5 on MLP, and W and L swapped on M3, M4 or M6. The planted faults of the race model, the drawn word and the sequencer are not built yet.

## Run time

Every bench runs ngspice on one thread, with the KLU solver, `reltol=3e-3` and `vntol=1e-5`. Against the default solver and tolerances, these settings moved the `critical` margin at tt by less than 1 mV in the first cut's runs. The whole-macro decks print at 100 ps with the internal step capped at 40 ps, because a 100 ps step let the solver flip idle cells at a word-line edge at ff_hot (see `doc/failures.md`). `critical` steps at 40 ps, which moves its margin by 0.6 mV against 20 ps.

In the `.ci/run` of a9dfc0a above, on eight cores, the simulations took 106 core-minutes in all: 56 for the six `search` runs (9 to 10 minutes each, 95 ns), 39 for the 210 `critical` runs (9 to 15 s each), 5 for `energy` and 6 for `standby`. The whole `.ci/run` took 20 minutes of wall time and 107 core-minutes. The run of 8e48eaf took 115 core-minutes of simulation and 22 minutes. The same work has taken up to a third longer from one run to the next on this machine, which would be about 153 core-minutes at worst, against the budget of 150. On two cores, 110 core-minutes is about an hour. The `minutes` of each bench in `signoff/tcam.toml` leave room for a slower machine.
