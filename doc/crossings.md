# Corner crossings

The five locked corners pair slow transistors with the low supply and cold, and fast transistors with the high supply and heat. The supply and temperature ranges of the specification (1.08 to 1.32 V, -20 to 85 C) also allow crossings that those corners never reach. Fast transistors at 85 C and 1.08 V give the most leakage against the least drive, fast transistors at -20 C and 1.32 V give the fastest edges and the hardest fights between devices, and the MIM capacitor and the resistors can sit at the opposite end from the transistors. Before the corners count as closed, the shortest bench of each block is run once at these crossings. The runs are not part of CI.

## Configuration

The crossings are simulated from `signoff/crossings/tcam.toml`. It includes the project's own configuration, so the cells, netlists, simulator options and locked corners are exactly those of CI, and it adds the corners and block benches below. CI reads only `signoff/*.toml`, so this file is never run there.

| Corner | Process | VDD (V) | Temperature (C) | Res, cap, hbt |
|---|---|---|---|---|
| `ff_hot_1v08` | ff | 1.08 | 85 | typ |
| `ff_cold_1v32` | ff | 1.32 | -20 | typ |
| `ss_cold_cap_bcs` | ss | 1.08 | -20 | bcs |
| `ff_hot_cap_wcs` | ff | 1.32 | 85 | wcs |

The locked `ss_cold` already takes the passives at wcs and `ff_hot` at bcs, so the last two corners turn the passives round against the same transistors.

| Bench | Deck | Block |
|---|---|---|
| `write` | `benches/blocks/write.sp` | `tcam_wrdrv` with one column of `tcam_cell` |
| `sleep_rail` | `benches/blocks/sleep_rail.sp` | `tcam_sleep` and the switched rail |
| `sleep_wake` | `benches/blocks/sleep_wake.sp` | `tcam_sleep` at wake-up |
| `critical` | `benches/critical.sp` | the critical row (controllers, sense amplifiers, search-line drivers) |

## Running the crossings

You start every run with `make crossings`, which builds the netlists first and then calls `scripts/crossings.py`. The script runs `signoff sim signoff/crossings/tcam.toml BENCH --corner CORNER --samples 0` for each pair below, two at a time and on one core each, and prints each run as it starts and ends. It writes `build/crossings/table.md` with every figure that each run printed, and keeps each run's output and folder under `build/crossings/runs/BENCH.CORNER/`. You can run a single bench with `python3 scripts/crossings.py --only write`.

Note that `signoff sim` runs a bench at the `at` points of every row that uses it, in place of the corner's own supply and temperature. At `ff_cold_1v32`, for example, the `critical` bench would run at 1.08 V and at -20 and 85 C, because the row `margin_1v08` asks for those points. The script therefore passes `--at vdd=V --at temp=T` with the corner's own values, so that each run is exactly one simulation at its corner. The row verdict that `signoff sim` then prints for `margin_1v08` compares a 1.32 V margin with the 200 mV bar, which is only a reference.

| Bench | Corners |
|---|---|
| `critical` | `ss_cold`, `ff_hot_1v08`, `ff_cold_1v32`, `ff_hot` |
| `write` | `ss_cold`, `ff_hot_1v08`, `ff_cold_1v32`, `sf_cold`, `fs_hot` |
| `sleep_rail`, `sleep_wake` | `ss_cold`, `ff_hot`, `ff_hot_1v08`, `ff_cold_1v32`, `ss_cold_cap_bcs`, `ff_hot_cap_wcs` |

A run that exits with an error, prints an ngspice error, prints no figure or has no deck is counted as failed, and so is a row that it misses. The script exits non-zero when any run failed, so `make crossings` fails too.

## Write-driver testbench

The `write` bench contains one `tcam_wrdrv` and one column of 16 cells on its bitlines, with 11 fF of wire on each bitline. WE is driven by an `sg13g2_and2_2` and each word line by its own `sg13g2_and2_1`, as at the array edge. The loads that the bench leaves out are put in as capacitors: the WE gates of the 15 other drivers (4.4 um each) and the access gates of the 15 other cells of each word, both at 2 fF per um, on top of the array's wire estimates. The inputs are fed through 1 kOhm with 100 ps edges, 0.2 ns after each 2.5 ns clock edge.

After one idle cycle, four write slots follow back to back, so WE stays high from the first P0 to the end of the last P3 and the bitlines are driven from P0 of each slot. The word line is high in P1 and P2. Cell 0 starts from a stored 1 and is written with 0, X, the never-match state and 1, so each write starts from a different value and each half of the cell is flipped both ways. Cells 1 to 15 hold 1, X, never-match and 0 in turn with their word lines low. The run starts from initial conditions with `uic` and takes about 17 s on one core.

| Figure | Unit | Meaning |
|---|---|---|
| `errors` | | Wrong storage nodes, all four of cell 0 at the end of each slot and all 60 of cells 1 to 15 at the end of the run |
| `flip_ns` | ns | Longest time from the word line at VDD/2 to the flipped half crossing over, against a 5 ns window |
| `disturb_mv` | mV | Largest excursion of a storage node of cells 1 to 15 from its rail, after the first 2 ns |

`flip_ns` shows how close a write came to failing. A write that fails reads as the whole window and is counted in `errors` as well. With D2 held low, the bench reports 4 errors and a `flip_ns` of 4.7 ns.

## Results

The figures below were made on 2026-12-23 between 05:23 and 05:55 on commit aa5f261, by one `make crossings`, which ran all 21 runs two at a time. The `critical` row ran with the drawn words and the drawn replica line extracted and the replica window, and its circuits are those of 02ff6c6. The whole run took 32 minutes of wall time and 64 minutes of CPU time. Run times are wall-clock seconds on a shared machine. The `critical` figures are in mV, with WIN high first and then with WIN low.

| Bench | Corner | Process | VDD (V) | Temp (C) | Cap | Figures | Time (s) |
|---|---|---|---|---|---|---|---|
| `critical` | `ss_cold` | ss | 1.08 | -20 | wcs | margin 690.8, wrong 0, with WIN low 787.7 and 0 | 49 |
| `critical` | `ff_hot_1v08` | ff | 1.08 | 85 | typ | margin 499.5, wrong 0, with WIN low 850.6 and 0 | 50 |
| `critical` | `ff_cold_1v32` | ff | 1.32 | -20 | typ | margin 621.6, wrong 0, with WIN low 1079.3 and 0 | 54 |
| `critical` | `ff_hot` | ff | 1.32 | 85 | bcs | margin 549.3, wrong 0, with WIN low 1068.8 and 0 | 58 |
| `write` | `ss_cold` | ss | 1.08 | -20 | wcs | errors 0, flip 0.303 ns, disturb 0.015 mV | 26 |
| `write` | `ff_hot_1v08` | ff | 1.08 | 85 | typ | errors 0, flip 0.166 ns, disturb 0.020 mV | 28 |
| `write` | `ff_cold_1v32` | ff | 1.32 | -20 | typ | errors 0, flip 0.113 ns, disturb 0.024 mV | 25 |
| `write` | `sf_cold` | sf | 1.08 | -20 | typ | errors 0, flip 0.250 ns, disturb 0.012 mV | 24 |
| `write` | `fs_hot` | fs | 1.08 | 85 | typ | errors 0, flip 0.208 ns, disturb 0.024 mV | 23 |
| `sleep_rail` | `ss_cold` | ss | 1.08 | -20 | wcs | drop 1.14%, droop 4.02%, 0.75 mA average, 2.63 mA peak | 292 |
| `sleep_rail` | `ff_hot` | ff | 1.32 | 85 | bcs | drop 1.03%, droop 6.10%, 1.01 mA average, 5.89 mA peak | 263 |
| `sleep_rail` | `ff_hot_1v08` | ff | 1.08 | 85 | typ | drop 1.23%, droop 5.68%, 0.81 mA average, 3.70 mA peak | 296 |
| `sleep_rail` | `ff_cold_1v32` | ff | 1.32 | -20 | typ | drop 0.81%, droop 5.35%, 0.96 mA average, 6.24 mA peak | 294 |
| `sleep_rail` | `ss_cold_cap_bcs` | ss | 1.08 | -20 | bcs | drop 1.14%, droop 4.26%, 0.75 mA average, 2.79 mA peak | 316 |
| `sleep_rail` | `ff_hot_cap_wcs` | ff | 1.32 | 85 | wcs | drop 1.03%, droop 5.66%, 1.01 mA average, 5.47 mA peak | 283 |
| `sleep_wake` | `ss_cold` | ss | 1.08 | -20 | wcs | t_wake 20.3 ns, t_on 21.1 ns, peak 2.74 mA, sleep 0.00006 uA | 279 |
| `sleep_wake` | `ff_hot` | ff | 1.32 | 85 | bcs | t_wake 9.3 ns, t_on 10.1 ns, peak 6.33 mA, sleep 0.130 uA | 277 |
| `sleep_wake` | `ff_hot_1v08` | ff | 1.08 | 85 | typ | t_wake 14.1 ns, t_on 15.0 ns, peak 3.74 mA, sleep 0.125 uA | 280 |
| `sleep_wake` | `ff_cold_1v32` | ff | 1.32 | -20 | typ | t_wake 9.0 ns, t_on 9.6 ns, peak 7.33 mA, sleep 0.0016 uA | 284 |
| `sleep_wake` | `ss_cold_cap_bcs` | ss | 1.08 | -20 | bcs | t_wake 17.6 ns, t_on 18.6 ns, peak 2.46 mA, sleep 0.00006 uA | 306 |
| `sleep_wake` | `ff_hot_cap_wcs` | ff | 1.32 | 85 | wcs | t_wake 10.7 ns, t_on 11.3 ns, peak 6.95 mA, sleep 0.131 uA | 306 |

Every decision of the `critical` runs was right, on the drawn words (`wrong_drawn`) and on the schematic words (`wrong`), with WIN high and with WIN low. Their window figures are below. `threshold` is the controllers' static threshold, and `window` and `slack` are measured as the README describes under Test-charge window.

| Corner | window (ns) | slack (ns) | threshold (mV) | match_above (mV) | miss_below (mV) | WIN low: window, slack (ns) |
|---|---|---|---|---|---|---|
| `ss_cold` | 1.83 | 0.65 | 522.5 | 355.4 | 335.4 | 2.11, 0.93 |
| `ff_hot_1v08` | 1.21 | 0.43 | 432.7 | 253.6 | 245.9 | 2.27, 1.49 |
| `ff_cold_1v32` | 0.79 | 0.27 | 543.5 | 302.5 | 319.1 | 2.34, 1.83 |
| `ff_hot` | 0.85 | 0.31 | 491.7 | 285.1 | 264.2 | 2.33, 1.79 |

The `sleep_rail` bench runs the sequencer's gate netlist at 400 MHz behind the header, with one `sg13g2_buf_8` on the rail standing in for a clock tree. `t_on` is the time from SLEEP falling until the main header's gate is below 10% of VDDL, and the wake's sleep current is taken with the rail held empty.

Every block worked at every point where it was run. Within 1.08 to 1.32 V and -20 to 85 C the crossings therefore support every block with fast transistors at 1.08 V, 85 C and at 1.32 V, -20 C, and with slow transistors at 1.08 V, -20 C. The critical row and the sleep header also hold with fast transistors at 1.32 V, 85 C, and the write column with sf at 1.08 V, -20 C and fs at 1.08 V, 85 C. The sleep header worked with the passives at both ends at ss, 1.08 V, -20 C and at ff, 1.32 V, 85 C. No block was run with slow transistors at 1.32 V or at 85 C, with fast transistors at 1.08 V and -20 C, or with sf or fs at 1.32 V.

## Open items

- No block stopped working or missed a row of the specification at a crossing in the run of aa5f261.
- The first run of the crossings, on the schematic netlists of 8e48eaf, came before the drawn word, the charger's widening to 0.45 um and the replica window. With the replica window the `critical` margin is now 499.5 to 690.8 mV, against 846.4 to 1160.9 mV in that run, whose window was the whole of P1. With WIN low it is 787.7 to 1079.3 mV, 34 to 82 mV below that run at the same corners. The `critical` figures of this run equal those of the earlier run of a8bc794 to the precision given, in 49 to 58 s against 37 to 47 s there.
- The `write`, `sleep_rail` and `sleep_wake` figures equal those of the first run to the precision given, except the peak current of `sleep_rail` at `ss_cold_cap_bcs` (2.79 mA against 2.80 mA). Every `sleep_rail` row now comes from the deck that starts from the rail up and the header on, with `uic`, which the first run's `ff_cold_1v32` row needed because the operating point of the whole sequencer did not converge.
- The clock-edge droop of the switched rail is 5.3% to 6.1% at the four fast corners in `sleep_rail`, against the 5% budget, which is set at ss_cold only (4.0% and 4.3% there). In the whole-macro `search` at ff_hot, with no clock-tree stand-in, the deepest droop is 3.9%. It is listed here and not mended.
- The controllers and sense amplifiers are covered only through the `critical` bench, and the search-line driver only as part of it. They have no shorter block bench of their own.
