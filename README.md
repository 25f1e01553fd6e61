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

Every figure below comes from the schematic netlists with estimated wire loads, simulated in ngspice by `signoff`. None comes from an extracted layout yet.

| Row of the specification | Limit | Figure | Corner | Source and run |
|---|---|---|---|---|
| Correct address at 100 MHz, whole array (`search_typical`) | 0 wrong bits | 235 wrong bits, not met | tt | schematic; `signoff sim signoff/tcam.toml search --corner tt`, 2026-12-21 |
| Sensing margin at the end of test-charge, 1.08 V (`margin_1v08`) | at least 200 mV | 868 mV at -20 C, 751 mV at 85 C | ss_cold | schematic words; `signoff sim signoff/tcam.toml critical --corner ss_cold --samples 0`, 2026-12-21 |
| Wrong decisions of the critical row (`mismatch_1v08`) | 0 in 100 samples | 0 in the two nominal runs above; the 100-sample run is made by CI | ss_cold | schematic |
| Standby current (`standby_current`) | at most 2 uA | no figure: the deck found 208 wrong stored bits. An earlier run that did not check the stored bits gave 3.55 uA (VDD 0.72, VDDL 2.83 uA), not met | ff_hot | schematic; `signoff sim signoff/tcam.toml standby --corner ff_hot --samples 0` and `.ci/run`, 2026-12-21 |
| Search energy (`search_energy`) | at most 4 pJ | not measured: the whole-macro run that gave it had wrong searches | tt | schematic |
| Sense failure rate, model agreement | 1e-6, 25 mV | not built | | |

The rows that are not met, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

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
| `search` | The whole macro with the sequencer's gate netlist. Four writes through the write drivers, twelve words preset, then seven back-to-back searches at 100 MHz. The table and commands are in `tests/cases/search.txt` | `errors` (wrong stored bits, match, hit and address bits) and `margin`, the worst matched-minus-missed match-line voltage at the MLC fall |
| `critical` | One all-care matched word and one word missing by one bit, their search-line and write drivers, edge buffers and the phase-line load of fourteen more controllers, one slot | `margin` (mV) and `wrong` decisions |
| `energy` | The whole macro, one matched word and fifteen words one bit off, eight key bits toggling at each search (`tests/cases/energy.txt`) | `per_search` (pJ from VDD) |
| `standby` | The whole macro after an idle slot with the clock stopped (`tests/cases/standby.txt`) | `idd`, `idd_vdd` and `idd_vddl` (uA) |

The three whole-macro decks are written by `scripts/deck.py` from their case files, and `make test` checks that the committed decks are current. Their runs start from initial conditions on every storage node, without an operating point.

## Run time and open problems

Every bench runs ngspice on one thread. The `search` run of 130 ns takes about 20 minutes at tt on this machine's cores (the tt run above, with three other runs beside it), so `minutes` is 45 for the slower corners. A `critical` run takes about 45 seconds, of which about 20 seconds load the models.

The whole-macro transients are not trusted yet. The tt run of `search` reported 235 wrong bits, with the storage nodes near 0.2 V and every match line below 0.2 V in the first search. The waveform of one whole-macro netlist depends on the measure lines that follow `run` in its deck: with two measures the matched line charges to 1.11 V in P1 and the one-bit-miss line stays at 0.12 V, and with the deck's own checks both stay near 0.03 V. The cause has not been found (see Design failures, section Benches). The critical row, with two words, agrees within a few millivolts with the word benches that were used to size the cells (scratch decks that are not part of the project), and its figures are the ones in the table. The energy and standby decks check the stored table and their searches, and give no figure when a bit is wrong.
