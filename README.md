# Davlo

Davlo is a 16-word by 16-bit ternary CAM macro for the always-on sensor hub of a wearable. It matches packed sensor-event codes against stored wake rules, so that the application core can sleep. It is built on IHP SG13G2 with sg13_lv transistors, for a supply of 1.08 to 1.32 V over -20 to 85 C, and returns the 4-bit address of the lowest matching word at 100 MHz.

The match lines use selective charging. Every line is pre-discharged, then test-charged for one 2.5 ns phase by its seven-transistor controller. Only the lines that cross the controller's inverter threshold keep charging, and a line that misses stops and is discharged by its own conducting compare stack. Search lines are driven straight from the key, with no precharge phase, so only the key bits that change between searches toggle.

```
              DATA CARE WORD OP        CLK RST_N
                   |                     |
          +--------v---------------------v---------+
          | tcam_seq (kit standard cells, VDDL)    |---> READY MATCH HIT ADDR
          |  slot counter, 39-bit command register,|
          |  valid bits, match register, encoder   |
          +--+-------+------+--------------+-------+
       KEY,KCARE   SE,WE   WL[15:0]   MLP MLC LE     ^ MLSO[15:0]
             |       |      |  kit edge buffers (VDD)|
   +---------v-------v--+   |          |             |
   | tcam_sldrv x16     |   |          |             |
   | tcam_wrdrv x16     |   |          |             |
   +--+-------------+---+   |          |             |
   SL,SLB        BL1,BL2    |          |             |
      |             |       |          |             |
   +--v-------------v-------v----------v-------------+---+
   | 16 x tcam_word: 16 x tcam_cell on ML,               |
   |                 tcam_mlctrl, tcam_mlsa (latch)      |
   +-----------------------------------------------------+
```

## Results

Every figure below comes from the schematic netlists with estimated wire loads, simulated in ngspice by `signoff` in one run of `signoff run signoff/tcam.toml`, 2026-12-22. None comes from an extracted layout yet, and the rows that the specification holds to the extracted word are listed as open for it.

| Row of the specification | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| Correct address at 100 MHz, whole array (`search_typical`) | 0 wrong bits | 0 wrong bits, worst margin 1040 mV | tt | schematic |
| Correct address at 100 MHz, every corner (`search_corners`) | 0 wrong bits | 0 wrong bits at every corner; worst margin 860 mV (ss_cold), 902 mV (sf_cold), 798 mV (fs_hot), 1141 mV (ff_hot) | all five | schematic; the drawn word is not in the array yet |
| Sensing margin at the end of test-charge, 1.08 V (`margin_1v08`) | at least 200 mV | 749 mV at ss_cold, 85 C (the lowest of the ten corner and temperature runs) | all five, -20 and 85 C | schematic words; the specification asks for the extracted row |
| Wrong decisions of the critical row (`mismatch_1v08`) | 0 in 100 samples | 0 in 100 samples at -20 C and 0 in 100 at 85 C; lowest margin 828 and 700 mV, spread (one sigma) 14.5 and 20.6 mV | ss_cold | schematic |
| Search energy (`search_energy`) | at most 4 pJ | 2.14 pJ | tt | schematic |
| Search energy, stretch (`search_energy_stretch`) | at most 2.5 pJ | 2.14 pJ | tt | schematic |
| Correct function at 1.0 V, stretch (`search_1v0`) | 0 wrong bits | 0 wrong bits, worst margin 742 mV | tt, 1.0 V | schematic |
| Standby current (`standby_current`) | at most 2 uA | 4.36 uA (VDD 1.42, VDDL 2.93 uA), not met | ff_hot | schematic |
| Sense failure rate, model agreement | 1e-6, 25 mV | not built | | |

The critical-row margins at 1.08 V, in mV, from the same run:

| Corner | -20 C | 85 C |
|---|---|---|
| tt | 911.8 | 837.8 |
| ss_cold | 865.9 | 748.8 |
| sf_cold | 903.8 | 856.5 |
| fs_hot | 906.0 | 803.1 |
| ff_hot | 931.6 | 889.5 |

The rows that are not met, and the parts not built yet, are listed in `signoff/pending`, which CI prints. The standby row needs the power-gated logic of the revised plan, since the sequencer's kit cells alone leak about 2.8 uA at ff, 1.32 V and 85 C.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `CLK` | in | Sequencer clock, 400 MHz, four cycles per operation slot |
| `RST_N` | in | Asynchronous reset, active low. Clears the valid bits and the match register and parks the array idle |
| `OP[1:0]` | in | 00 idle, 01 search, 10 write, 11 invalidate |
| `DATA[15:0]` | in | Search key, or the word to write |
| `CARE[15:0]` | in | Write: a bit with care 0 is stored as X. Search: all ones |
| `WORD[3:0]` | in | Word written or invalidated |
| `READY` | out | High in the last cycle of a slot. The inputs are registered at the rising edge that ends it |
| `MATCH[15:0]` | out | Match vector of the last search, masked by the valid bits that held during that search |
| `HIT` | out | Any bit of `MATCH` set |
| `ADDR[3:0]` | out | Lowest set bit of `MATCH`, 0 when `HIT` is low |
| `VDD`, `VDDL`, `VSS` | supply | Array and periphery, logic, ground |

## Timing

A slot is four CLK cycles, P0 to P3 (10 ns at 400 MHz).

| Cycle | MLP | MLC | LE | Search slot |
|---|---|---|---|---|
| P0 | 1 | 0 | 0 | Key on SL/SLB, match lines held at 0 |
| P1 | 0 | 1 | 0 | Every line test-charged; a matched line crosses the inverter threshold |
| P2 | 0 | 0 | 1 | Lines above threshold charge to VDD, the rest discharge; latches transparent |
| P3 | 0 | 0 | 0 | Latches hold |

`MATCH`, `HIT` and `ADDR` change at the rising edge that ends the search slot. The match register takes the latch outputs ANDed with the valid bits as they stood during the search, so a write or invalidate in the next slot does not change that result. A write drives the bitlines for the whole slot and raises the word line in P1 and P2. The valid bit of a written or invalidated word changes at the edge that ends its slot. In idle slots MLP stays high and SL/SLB are low, so the clock can be stopped after one idle slot.

The command register is 39 bits wide (search, write and invalidate flags, word, key, care), against 36 in the plan, because the three commands are kept as flags.

## Using it

You need the tools on the `chip` machine (ngspice, xschem, Yosys, Icarus Verilog, KLayout), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

Run the main job, the whole macro searched on transistors at the typical corner:

    make search

Pass the project's own tests, as CI does:

    make test

`make all` netlists the five leaf cells from `xschem/`, synthesises `rtl/tcam_seq.sv` onto the kit's standard cells and converts the gate netlist to SPICE, and writes the array and macro netlists and the initial states of the whole-macro benches into `build/`. `.ci/run` builds everything from a clean clone, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs `make test`.

## Benches

| Bench | Circuit | Prints |
|---|---|---|
| `search` | The whole macro with the sequencer's gate netlist. Three writes of one word through the write drivers, so that every column is written 0, 1 and x, fifteen words preset, then five back-to-back searches at 100 MHz. The table and commands are in `tests/cases/search.txt` | `errors` (wrong stored bits, match, hit and address bits) and `margin`, the worst matched-minus-missed match-line voltage at the MLC fall |
| `critical` | One all-care matched word and one word missing by one bit, their search-line drivers, edge buffers and the phase-line load of fourteen more controllers and sense amplifiers, one slot. The latches start holding the wrong decision | `margin` (mV) and `wrong` decisions |
| `energy` | The whole macro, one matched word and fifteen words one bit off, eight key bits toggling at each search (`tests/cases/energy.txt`) | `per_search` (pJ from VDD, three searches after the first) |
| `standby` | The whole macro after an idle slot with the clock stopped (`tests/cases/standby.txt`) | `idd`, `idd_vdd` and `idd_vddl` (uA) |

The three whole-macro decks are written by `scripts/deck.py` from their case files, and `make test` checks that the committed decks are current. Every deck starts from initial conditions on its storage nodes, without an operating point. A whole-macro run starts in the last cycle of an idle slot, with the sequencer's phase preset to P3, so the first command is registered at the first clock edge (2.5 ns). The reset pin of those decks is driven straight from its source, because the first step of a `uic` run pulls a pin behind a resistor to about half the supply, which would reset the preset state. The bitlines of `critical` are tied high, as the idle write drivers hold them, and the write drivers are left out.

Instance lines with more than 99 nodes carry their supplies first. ngspice 45 can read a later node as a parameter of the same name (`VDD` against `vdd`), which left the first cut's word supply floating. `scripts/netlist_nodes.py` finds such nodes, and `make test` runs it on every netlist and deck.

## Run time

Every bench runs ngspice on one thread, with the KLU solver, `reltol=3e-3` and `vntol=1e-5`. Against the default solver and tolerances, these settings move the `critical` margin at tt by less than 1 mV (911.84 against 912.47 mV at -20 C, 837.79 against 838.16 mV at 85 C). In 20 ns trials of the search deck at tt (2026-12-22, outside CI), the looser tolerances with a 100 ps print step cut a run from 526 s to 404 s, and KLU cut it to 204 s. The whole-macro decks print at 100 ps and `critical` at 50 ps, which moves its margin by 0.3 mV against 20 ps.

In the run above, on eight cores, the simulations took 127 core-minutes in all: 71 for the six `search` runs (10 to 12 minutes each, 85 ns), 46 for the 210 `critical` runs (13 s each), 6 for `energy` and 3 for `standby`, and the whole run took 25 minutes. Three `.ci/run`s of the same design from clean clones printed the same figures and took 142, 168 and 170 core-minutes (search runs of up to 14, 15 and 17 minutes, `critical` runs of 14, 19 and 18 s), and 29, 32 and 30 minutes in all. The same work took up to a third longer from one run to the next on this machine. The last two runs are over the budget of 150 core-minutes, which is listed as open in `signoff/pending`. On two cores, 170 core-minutes is about 90 minutes. The `minutes` of each bench in `signoff/tcam.toml` leave room for a slower machine.
