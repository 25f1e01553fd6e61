# Davlo datasheet

Davlo is a 16-word by 16-bit ternary CAM macro on IHP SG13G2, built from sg13_lv transistors for a supply of 1.08 to 1.32 V over -20 to 85 C. A search compares a 16-bit key with every stored word at once and returns the match vector, a hit flag and the 4-bit address of the lowest matching word, at 100 MHz. The match lines use selective charging with a test-charge window timed by a replica line, and the logic sits on a switched rail behind a sleep header, so the macro keeps its table at about 1.3 uA in standby. The array is drawn whole, 146 by 96 um.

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


Every figure below comes from the `.ci/run` of commit e49537d on a clean clone, 2026-12-23, except where a row names another run. "Extracted array" means the whole drawn array (sixteen words, the replica line, the bit columns and the edge gates) with its C-only extraction. "Extracted" means two drawn words and the drawn replica line, extracted alone, with the drawn array's extracted wire loads on the lines that they share with the rest of the array. "Schematic" means schematic netlists with those wire loads. "Model" means the match-line race model, which takes its parameters from block benches of the extracted rows.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `CLK` | in | Sequencer clock, 400 MHz, four cycles per operation slot |
| `RST_N` | in | Asynchronous reset of the sequencer, active low. Clears the match register and clamps the array idle. The table is kept |
| `SLEEP` | in | High: the logic's rail is switched off and the array is clamped idle. The table and the sense latches are kept |
| `WIN` | in | Test-charge window. High: the window ends when the replica line crosses its detector's threshold. Low: the window is the whole of P1. Hold it at a level at all times, asleep too, since it drives a gate on VDD |
| `OP[1:0]` | in | 00 idle, 01 search, 10 write, 11 invalidate (writes the never-match state into the word) |
| `DATA[15:0]` | in | Search key, or the word to write |
| `CARE[15:0]` | in | Write: a bit with care 0 is stored as X. Search: all ones |
| `WORD[3:0]` | in | Word written or invalidated |
| `READY` | out | High in the last cycle of a slot. The inputs are registered at the rising edge that ends it. Held low while SLEEP is high or RST_N is low |
| `MATCH[15:0]` | out | Match vector of the last search. An invalidated word never matches. Undefined while SLEEP is high |
| `HIT` | out | Any bit of `MATCH` set. Held low while SLEEP is high or RST_N is low |
| `ADDR[3:0]` | out | Lowest set bit of `MATCH`, 0 when `HIT` is low. Undefined while SLEEP is high |
| `VDD`, `VDDL`, `VSS` | supply | Array and periphery, logic (tied to the same voltage as VDD, measured apart), ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDL (the same voltage) | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| CLK | | 400 | 400 | MHz |
| Search rate (one slot of four cycles) | | 100 | 100 | MHz |

The rows of the specification are judged at the five corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C), sf_cold (sf, 1.08 V, -20 C), fs_hot (fs, 1.08 V, 85 C) and ff_hot (ff, 1.32 V, 85 C), and the margin rows at 1.08 V and both ends of the temperature range at each of them. Outside CI, the shortest bench of each block was also run at the crossings that these corners leave out (`doc/crossings.md`, run of aa5f261): every block worked with fast transistors at 1.08 V and 85 C and at 1.32 V and -20 C, and the sleep header with its MIM capacitor and resistors at the opposite end from its transistors. No bench has run slow transistors at 1.32 V or fast transistors at 1.08 V and -20 C, so those combinations rest on the trends of the corners around them.

## Timing

A slot is four CLK cycles, P0 to P3 (10 ns at 400 MHz).

| Cycle | MLP | MLC | LE | Search slot |
|---|---|---|---|---|
| P0 | 1 | 0 | 0 | Key on SL/SLB, match lines held at 0 |
| P1 | 0 | 1, then 0 | 0 | MLC rises once MLP has fallen, and every line is test-charged. With WIN high, MLC falls when the replica line crosses, 1.4 to 1.9 ns later at 1.08 V, except at ss_cold, where the end of P1 ends it |
| P2 | 0 | 0 | 1 | Lines above threshold charge to VDD, the rest discharge; latches transparent. At ss_cold, 1.08 V, MLC falls with the end of P1, and its fall overlaps the rise of LE by about 0.1 ns in their tails (critical row at 85 C, see the README) |
| P3 | 0 | 0 | 0 | Latches hold |

`MATCH`, `HIT` and `ADDR` change at the rising edge that ends the search slot, so a write or invalidate in the next slot does not change that result. A write drives the bitlines for the whole slot and raises the word line in P1 and P2. The sequencer turns DATA and CARE into two codes per column (D1 for a stored 0, D2 for a stored 1, neither for x, both for an invalidate), and holds them low outside write slots. Outside write slots the bitlines float. In idle slots MLP stays high and SL/SLB are low, so the clock can be stopped after one idle slot.

| Window at the controllers, 1.08 V (critical row, extracted) | -20 C | 85 C |
|---|---|---|
| tt, WIN high | 1.77 ns | 1.86 ns |
| ss_cold, WIN high (ended by P1) | 2.02 ns | 2.03 ns |
| ff_hot, WIN high | 1.40 ns | 1.46 ns |
| sf_cold, WIN high | 1.72 ns | 1.82 ns |
| fs_hot, WIN high | 1.81 ns | 1.88 ns |
| every corner, WIN low | 2.02 to 2.21 ns | 2.02 to 2.22 ns |

## Sleep, wake and power-up

The sequencer runs on VDDS, a rail switched from VDDL by `tcam_sleep`: a 300 um long-L header PMOS, a 20 um trickle device that turns on first, and 14.7 pF of MIM capacitance on the rail. The array, its drivers, controllers and sense latches stay on VDD and keep the table. Kit gates on VDD clamp the array idle (MLP high, every other phase line, enable and word line low) while SLEEP is high or RST_N is low, so the flops can come up in any state without reaching the array.

The host must follow these rules:

- To sleep, stop the clock after an idle slot, lower RST_N, then raise SLEEP.
- To wake, lower SLEEP with RST_N still low and the clock stopped, wait at least 30 ns (t_wake), then raise RST_N and start the clock. The first command is registered at the end of the first slot after the reset.
- Ignore MATCH and ADDR from SLEEP rising until READY rises after the wake.
- After power-up the table is undefined, so invalidate all sixteen words before the first search.
- A reset that interrupts a write leaves that word undefined, so rewrite or invalidate it.
- Hold WIN at a level at all times, asleep too, because it drives a gate on VDD. Change it only in an idle slot.

## Characteristics

Each row of the specification, with its limit, its worst figure and where that occurs, the figure at the typical point, and its source. The margin rows are taken at 1.08 V, so their typical point is tt at 1.08 V.

| Parameter | Conditions | Worst | Typical | Limit | Left | Source |
|---|---|---|---|---|---|---|
| Wrong stored, match and address bits, whole array (`search_typical`, `search_corners`) | 100 MHz, five searches, three writes and an invalidate, every corner | 0 | 0 (tt, 1.2 V) | 0 | n/a | Extracted array |
| Sensing margin, matched minus worst one-bit miss at the MLC fall (`margin_1v08`) | 1.08 V, -20 and 85 C, every corner, WIN high | 638.9 mV (ff_hot, 85 C) | 760.8 mV (tt, -20 C), 703.7 mV (tt, 85 C) | at least 200 mV | 438.9 mV | Extracted |
| Wrong decisions of the critical row in mismatch (`mismatch_1v08`) | ss_cold, 1.08 V, 100 samples at -20 C and 100 at 85 C | 0 of 200 | | 0 | n/a | Schematic |
| Sense failure rate per line per search (`fail_rate_1v08`) | 1.08 V, -20 and 85 C, every corner, replica 3 sigma early | 1.4e-34 (ss_cold, 85 C) | 1.1e-69 (tt, -20 C) | at most 1e-6 | 27.9 decades | Model |
| Model margin against the transistors (`model_agreement`) | tt, 1.2 V | 7.0 mV | | at most 25 mV | 18.0 mV | Model against extracted |
| Search energy from VDD (`search_energy`) | tt, 1.2 V, fifteen words one bit off, eight key bits toggling | 2.33 pJ | | at most 4 pJ | 1.67 pJ | Extracted array |
| Search energy, stretch (`search_energy_stretch`) | as above | 2.33 pJ | | at most 2.5 pJ | 0.17 pJ | Extracted array |
| Standby current, VDD and VDDL (`standby_current`) | ff_hot, 1.32 V, 85 C, clock stopped, asleep | 1.31 uA (VDD 1.18, VDDL 0.13) | | at most 2 uA | 0.69 uA | Extracted array, schematic sleep header and logic |
| Wrong bits at 1.0 V, stretch (`search_1v0`) | tt, 1.0 V | 0 | | 0 | n/a | Extracted array |
| Failed checks of the sequencer's bench (`logic_bench`) | RTL and gate netlist in Icarus | 0 of 503,638 | | 0 | n/a | Logic |
| Unknown outputs after reset (`logic_reset`) | RTL and gate netlist in Icarus | 0 | | 0 | n/a | Logic |
| Routing and DRC violations (`flow_routed`) | stock OpenROAD flow | 0 | | 0 | n/a | Layout of the sequencer |
| Worst slack, slow corner (`flow_slack_slow`) | 1.08 V, 125 C, 5% derate | +0.169 ns | | at least 0 | 0.169 ns | Layout of the sequencer |
| Worst slack, fast corner (`flow_slack_fast`) | 1.32 V, -40 C, 5% derate | +0.114 ns | | at least 0 | 0.114 ns | Layout of the sequencer |

The project holds more rows of its own. `margin_schematic_1v08` holds the schematic words of the critical row, whose mismatch runs judge the decisions, to the same 200 mV (worst 638.1 mV at ff_hot, 85 C). `margin_full_phase_1v08` holds the margin with WIN low at every corner (worst 642.5 mV at ss_cold, 85 C). The drawn word's configuration holds the matched all-care line's crossing to 1.7 ns after MLC rises at 1.08 V (worst 1.62 ns at ss_cold, 85 C), and the replica's holds its detector to 1.6 ns (worst 1.55 ns at ss_cold, 85 C). The array's configuration holds the drawn array's wrong stored bits and decisions to 0 after sixteen writes and four searches at tt (0). `rail_drop` and `rail_droop` hold the switched rail at 400 MHz at ss_cold to 2% and 5% below VDDL (1.14% and 4.02%), and `wake_peak` holds the wake's current from VDDL to 10 mA at ff_hot (6.30 mA).

| Design figure | Conditions | Worst | Typical | Source |
|---|---|---|---|---|
| Slack, from the matched line crossing its threshold to the MLC fall | 1.08 V, every corner, WIN high | 0.62 ns (ff_hot, -20 C) | 0.77 ns (tt, -20 C) | Extracted |
| Slack needed, 4.75 sigma of a line's crossing plus 3 sigma of the replica's | as above | 0.21 ns (fs_hot, 85 C) | 0.17 ns (tt, -20 C) | Model |
| Matched line above its controllers' static threshold at the MLC fall | as above | 328.4 mV (ss_cold, 85 C) | 447.6 mV (tt, -20 C) | Extracted |
| Missing line below that threshold | as above | 241.5 mV (ff_hot, 85 C) | 313.3 mV (tt, -20 C) | Extracted |
| Share of dice with a line over 1e-6 | 1.08 V, every corner | at most 6.2e-16, the bound of the model's search, which stops at 8 sigma | | Model |
| Search energy with WIN low | tt, 1.2 V | 2.83 pJ | | Extracted array, one `signoff sim` run of 3ba0a36 |
| Rail within 2% of VDDL after SLEEP falls | ff_hot | 9.1 ns | | Schematic |
| Peak current from VDDL in a wake | ff_hot | 6.3 mA | | Schematic |
| Average and deepest drop of the logic's rail at 400 MHz (`rail_drop`, `rail_droop`) | ss_cold, header bench | 1.14%, 4.02% | | Schematic |
| The same in the whole macro, with the gate netlist | every corner | 0.94% (fs_hot), 4.29% (tt, 1.0 V) | 0.72%, 3.12% (tt) | Schematic |

## Energy and leakage by rail

Inside the array, VDD feeds the controllers, sense amplifiers, word-line, phase and window gates, the write drivers and the search-line drivers' inputs, VDDC the cells' latches, and VSL the search-line drivers' output stages. The macro ties VDDC and VSL to VDD. The array bench gives each rail's share; its searches change one or two key bits at a time, so its total is below the `energy` row's, whose searches toggle eight.

| Energy per search (pJ), array bench | VDD | VDDC | VSL | Run |
|---|---|---|---|---|
| tt, 1.2 V | 1.868 | 0.0008 | 0.065 | `.ci/run` of e49537d |
| ss_cold, 1.08 V, writes at 2 ns a word | 1.553 | 0.0004 | 0.050 | `make array-corners` on 3ba0a36 |
| ff_hot, 1.32 V | 2.193 | 0.010 | 0.083 | `make array-corners` on 3ba0a36 |

| Leakage of the idle array, ff_hot, 1.32 V, 85 C | VDD | VDDC | VSL | All |
|---|---|---|---|---|
| Settled (150 to 200 ns after the last search) | 361.9 nA | 681.6 nA | 43.6 nA | 1.09 uA |
| First 20 ns after the last search | 8.17 uA | 2.05 uA | 0.29 uA | 10.5 uA |

The ss_cold and ff_hot figures are the two commands of `make array-corners`, each run once on the sources of 3ba0a36, and the leakage split is from the ff_hot one. The latches hold 63% of the settled leakage, which is what a lower retention level on VDDC could reduce.

## Area and floorplan

| Block | Size | Area | Source |
|---|---|---|---|
| Drawn array: sixteen words, the replica line, sixteen bit columns, word-line, phase, isolation and window gates | 146.0 by 96.4 um | 14,081 um2, against a budget of 16,000 um2 | `tcam_array.area_um2` |
| Drawn word: 16 bits, controller and sense amplifier | 117.1 by 5.4 um | 630.9 um2 | `tcam_word.area_um2` |
| Drawn replica line: 16 dummy bits, charger and detector | 117.1 by 5.4 um | 630.9 um2 | `tcam_replica.area_um2` |
| Bit | 6.4 by 5.1 um | 32.6 um2 | layout script |
| Bit column: search-line driver and write driver | 6.4 by 13.1 um | 83.8 um2 | layout script |
| Sequencer, placed and routed by the stock flow | 160.7 by 160.7 um, core at 54% | 25,800 um2 | flow |
| Switched rail's MIM capacitors, two of 70 by 70 um | | 9,800 um2 | `tcam_sleep` |

The array is drawn whole, DRC clean with the kit's deck and LVS clean against its netlist. The rows tile at 4.81 um, mirrored so that pairs share their rails, with the replica line as row 0 and a dummy match line below it, so that its line is bordered as a word's. The bit columns sit under the rows at the bit pitch, the word-line gates along the left edge, and the phase, isolation and window gates in one row under the controllers at the lower right, so that MLC, MLP and LE reach every controller down one strip. KEY, D1, D2, the phase and control inputs and the supplies' Metal4 bus leave at the bottom edge, WLI at the left edge and MLSO at the right edge.

![The drawn array](tcam_array.png)

The rest of the macro is not drawn, so its floorplan below is a plan, with the other blocks' sizes taken from the table.

```
     +--------------------+--------------------+
     |   MIM, 70 x 70 um  |   MIM, 70 x 70 um  |    on VDDS, from Metal5 up
     +--------------------+--------------------+
     |  header PMOS and trickle device (VDDL to VDDS)  |
     +-------------------------------------------------+------------------+
     |  array, drawn: 146 x 96 um                      |                  |
     |  WL gates | 16 words and the replica | phase,   |   sequencer      |
     |           |                          | window   |   on VDDS        |
     |           |  bit columns             | gates    |   161 x 161 um   |
     +-------------------------------------------------+   from the flow  |
                                                       +------------------+
```

The two MIM capacitors are about as large as the array. They belong beside the sequencer, whose rail they hold, and not over it, because the stock flow routes the sequencer up to Metal5, the MIM's lower plate. Over the array, whose wiring stops at Metal4, they would fit with a VSS shield between, at the cost of the switched rail's clock-edge noise over the match lines, so they are kept beside it. By this plan, with about 10 um for the header's row, the macro fits in about 310 by 240 um, of which more than a third is the sequencer as the stock flow places it at 54% utilisation.

The drawn word, at its controller's end (bits 1 and 0, the charging controller and the sense amplifier), rendered by `make word` from the layout script's GDS:

![The controller end of the drawn word](tcam_word.png)

## Curves

The matched line, the line that misses by one bit and the replica line through one search at ss_cold, 1.08 V, 85 C, from the race model's window transient (extracted rows, with the drawn array's wire loads). At this corner the end of P1 ends the window: the replica passes VDD/2 about 0.5 ns before MLC falls, and once MLC has fallen it stops while the matched line keeps charging.

![Match lines at ss_cold, 85 C](match_lines.png)

The critical row's margin against temperature at every corner, with the replica window and with the whole of P1.

![Margin against temperature](margin.png)

The search energy at tt, 1.2 V, by phase, with the replica window and with the whole of P1.

![Energy by phase](energy.png)

The plots are made by `doc/plots.py` from the run folders of the `.ci/run` of e49537d and of the energy run with WIN low on 3ba0a36.
