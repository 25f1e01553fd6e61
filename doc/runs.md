# Run history

The figures of Davlo come from `.ci/run`, which builds the project from a clean clone and runs `signoff run` on every configuration, and from single `signoff sim` runs made beside it. This page keeps those figures by corner and bench, with the comparisons between runs that the [README](../README.md) and the [datasheet](datasheet.md) rest on. Every figure names the run that made it.

## Run time

Every bench runs ngspice on one thread, with the KLU solver, `reltol=3e-3` and `vntol=1e-5`. Against the default solver and tolerances, these settings moved the `critical` margin at tt by less than 1 mV in the first cut's runs. A 60 ps cap on the internal step, tried on the search deck at ff_hot, ran 11% faster than the 40 ps cap and moved its margin by 2.2 mV, and was not kept. `critical` steps at 40 ps, which moves its margin by 0.6 mV against 20 ps.

The `.ci/run` of 02ff6c6, with the sequencer's gate netlist in `search` and `energy`, took 163 core-minutes (`search` 61.9 and `energy` 5.2 of them). Since 8d8f639 the sequencer of those two decks runs in Icarus, which takes 3,494 transistors out of them (see Sequencer in cosimulation).

The `.ci/run` of 5ce0a72 took 23 minutes of wall time on eight cores. The sum of each simulation's wall time, with eight running at once, was 137.4 core-minutes in `signoff run signoff/tcam.toml`, 6.9 more in its planted faults and under a minute in the two drawn configurations, about 146 core-minutes in all against the budget of 150.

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

With eight runs at once each run is slower than alone. A `critical` run at ss_cold took 16 to 21 s alone against 21.7 s on average in that run. Only about 4 core-minutes were left, which is less than the spread of the same work from one run to the next on this machine, so a slow run can go over. On two cores the same 146 core-minutes would take about 73 minutes, an estimate that no run has measured.

The `.ci/run` of b93259b, with the whole-macro benches as plain decks, took 19 minutes on eight cores and about 124 core-minutes by the same count: `critical` 68.2, `search` 31.0, `standby` 5.6, `sleep_rail` 4.2, `race_model` 4.0, `energy` 2.6, `flow` 1.3 minutes on two threads, `logic` 0.1, the planted faults of `tcam.toml` 4.4 and the two drawn configurations 1.1. Every figure that the README and the datasheet give from the run of 5ce0a72 came out the same to the digits given, in the tables of the critical row, the race model, the mismatch spreads and the replica, the rows and design figures of the datasheet, the rail and wake figures, the logic bench's counts, the flow's figures and the areas. The search bench's `margin`, which no row reads, moved by under 0.001 mV (see Whole-macro decks). Most of the 22 core-minutes between the two runs are in `critical`, whose deck did not change, so they are the spread from one run to the next and not a gain of the plain decks.

### The drawn array

The `.ci/run` of 3ba0a36 on a clean clone of the repository, with an empty HOME, took 30.9 minutes of wall time on eight cores. `/usr/bin/time -v .ci/run` gave 8,250.6 s of user time and 73.3 s of system time, 138.7 CPU-minutes, against the budget of 170. A first `.ci/run` of b313452, whose array bench lacked the write cadence parameter and whose figures were otherwise the same to every digit in `values.csv`, gave 151.6 CPU-minutes in 32.9 minutes while `make array-corners` ran beside it on the same machine. The sum of each simulation's wall time in the run of 3ba0a36, counted from each run folder's command file to its log:

| Bench | Runs | Each | Total (core-minutes) |
|---|---|---|---|
| `critical` | 220 | 16 to 37 s | 71.2 |
| `search` | 6 | 6.0 to 7.6 min | 43.2 |
| `standby` | 1 | 6.2 min | 6.2 |
| `array` | 1 | 4.3 min | 4.3 |
| `sleep_rail` | 1 | 4.2 min | 4.2 |
| `race_model` | 11 | 19 to 25 s | 3.9 |
| `energy` | 1 | 2.9 min | 2.9 |
| `flow` | 1 | 73 s on two threads | 1.2 |
| `logic` | 1 | 7 s | 0.1 |
| `word` and `replica` | 15 | 2 to 7 s | 1.0 |
| planted faults, all four configurations | | | 14.1 |

The `.ci/run` of e49537d, which changed only a constant's name in the array bench's generator and a comment, printed the same figures as that of 3ba0a36 in every `values.csv` and in the array bench's energies. It took 37.5 minutes and 167.9 CPU-minutes (9,980.1 s user, 95.0 s system), with `critical` at 89.3 core-minutes and the array bench at 5.3 minutes, while a single-thread run of the array bench at ff_hot ran beside it from its 7th to its 16th minute. A second `.ci/run` of e49537d, with nothing else running, printed the same figures again and took 31.7 minutes and 150.2 CPU-minutes (8,932.9 s user, 82.0 s system), with `critical` at 74.5 core-minutes, `search` at 39.9 and the array bench at 4.3 minutes.

A whole-macro run with the extracted array is about 23% longer: `signoff sim signoff/tcam.toml search --corner ss_cold` (two runs, at 1.08 V and 1.0 V) took 738.0 s of user time and 375 s of wall time on 3ba0a36, against 602.3 s and 303 s on d6205e6, with both commands running at the same time on a machine doing nothing else. In the `.ci/run`s the six `search` runs took 43.2 core-minutes, against 35.8 in the run of 5ce0a72 and 31.0 in that of b93259b, whose loads beside them differed.

## Rails

The cells' latches moved onto VDDC and the search-line drivers' output stages onto VSL in 15ddb71, both tied to VDD in the macro. The change is a relabelling of nets, except in the layout, where the cells' well (VDDC) must stand 1.8 um from the controller's well (VDD), so the controller moved 1.1 um further from bit 0 and the match line gained 1.1 um of Metal2. One `signoff sim` run of `critical` at ss_cold (`--samples 0`) and one of `energy` at tt were made on d6205e6, before the change, and on 15ddb71, after it. The runs before the change gave the `.ci/run` figures of 5ce0a72 to every digit given. A rerun of the same deck gives the same digits, so every difference below comes from the 0.12 fF that the longer match line adds (21.70 to 21.82 fF of extracted wiring).

| Figure | d6205e6 | 15ddb71 |
|---|---|---|
| `margin_1v08`, ss_cold, 85 C (mV) | 630.81 | 630.35 |
| `margin_1v08`, ss_cold, -20 C (mV) | 690.82 | 690.51 |
| `margin_schematic_1v08`, ss_cold, 85 C (mV) | 645.52 | 645.04 |
| `margin_full_phase_1v08`, ss_cold, 85 C (mV) | 700.16 | 698.93 |
| window, ss_cold, 85 C (ns) | 1.9505 | 1.9524 |
| `search_energy`, tt (pJ) | 1.8704 | 1.8713 |

## Drawn array

### Energy with the array extracted

One `signoff sim signoff/tcam.toml energy --corner tt` run of 93e2e34, the first commit whose macro runs the whole array extracted, gave 2.315 pJ per search against 1.871 pJ on 15ddb71, whose array had word 0 and the replica drawn and estimated wire loads elsewhere. Every part rose: P0 from 0.54 to 0.62 pJ, P1 from 1.21 to 1.43 pJ, P2 and P3 from 0.12 to 0.26 pJ, and the window from 1.21 to 1.43 ns. A rerun of the same deck with the window's nodes saved gave the times below, the same in each of the four searches to 1 ps (search 1, from the start of its slot at 12.5 ns).

| Event | Time (ns) | After the event before it (ns) |
|---|---|---|
| MLCI rises | 15.175 | |
| MLP falls | 15.410 | 0.235 |
| MLC rises | 15.621 | 0.211 |
| replica line at VDD/2 | 16.594 | 0.973 |
| DETB falls | 16.694 | 0.100 |
| `crossed` rises | 16.812 | 0.118 |
| `done_b` falls | 16.894 | 0.082 |
| `ended` rises | 16.962 | 0.068 |
| MLC falls | 17.056 | 0.094 |
| MLCI falls | 17.658 | |

The estimates had put 11 fF of wire on MLP, MLC and LE and none on the window latch's nets. Drawn, MLP carries 39.2 fF, MLC 35.9 fF and LE 40.8 fF, since each runs the full height of the stack and then along the gate block's channel, and the latch's nets 3.3 to 6.4 fF each. The four gates from DETB to the fall of MLC take 0.36 ns, a quarter of the window, and the fifteen missing lines draw their chargers' current for that much longer. The search lines carry 28.0 fF of wiring against 11 fF estimated, which accounts for P0. The extracted array's figure is the one that the `energy` row now judges. In the `.ci/run` of e49537d, with the replica's line bordered by the dummy line (22.2 fF in place of 21.4 fF), it was 2.325 pJ with a window of 1.448 ns.

With WIN low, one `signoff sim signoff/tcam.toml energy --corner tt --at win=0` run of 3ba0a36 gave 2.833 pJ per search (0.596 pJ in P0, 1.515 pJ in P1, 0.722 pJ in P2 and P3) with a window of 2.18 ns, against 2.325 pJ and 1.45 ns with WIN high in the `.ci/run` of e49537d. Taken as before, the two give 0.69 pJ per ns of window and a fixed part of 1.32 pJ (0.73 pJ per ns and 0.99 pJ with the estimated loads).

### Leakage of the idle array

`make array-corners` on the sources of 3ba0a36 held the array idle for 200 ns after the case at ff_hot and read VDD 361.9 nA, VDDC 681.6 nA and VSL 43.6 nA over the last 50 ns, against 362.0, 687.6 and 43.5 nA over the 50 ns before. Over the first 20 ns the same run read 8,165, 2,046 and 292 nA. To see where that comes from, one more run of the bench at ff_hot with 40 ns of idle time wrote out the rail currents (a `wrdata` line added to a copy of the deck on e49537d):

| From the case's end (ns) | VDD (nA) | VDDC (nA) | VSL (nA) |
|---|---|---|---|
| 0 to 0.5 | 240,640 | 55,607 | 10,325 |
| 0.5 to 1.5 | 37,936 | 738 | 67 |
| 1.5 to 3.5 | 917 | 730 | 48 |
| 3.5 to 6.5 | 498 | 729 | 43 |
| 6.5 to 11.5 | 437 | 726 | 43 |
| 11.5 to 20 | 402 | 722 | 43 |
| 20 to 31.5 | 382 | 716 | 43 |
| 31.5 to 40 | 374 | 711 | 43 |

The first 1.5 ns carry the edges that end the last slot, when MLP rises and SE falls. After them VDD falls from 0.92 to 0.37 uA over 40 ns and VDDC by 3%, and the 200 ns run shows both within 1% of their settled figures by 150 ns.

### Critical row and window bench with the drawn loads

`critical` and the race model's `window.sp` keep the drawn word and replica, extracted alone, but their wire loads of the array's lines were estimates. From 6092839 they are the drawn array's figures, less the wiring inside the rows that each bench has drawn: 23.1 fF on each search line, 34.8 fF on MLP, 31.0 fF on MLC, 36.0 fF on LE, 44.8 fF on SE, 0.7 fF on each word line, and 3.3 to 6.4 fF on the window latch's nets. One `signoff sim signoff/tcam.toml critical --corner ss_cold --samples 0` run on each side of the change:

| Figure, ss_cold, 1.08 V | 15ddb71 | 6092839 |
|---|---|---|
| `margin_1v08`, 85 C (mV) | 630.35 | 642.75 |
| `margin_1v08`, -20 C (mV) | 690.51 | 742.59 |
| `margin_schematic_1v08`, 85 C (mV) | 645.04 | 662.73 |
| `margin_full_phase_1v08`, 85 C (mV) | 698.93 | 642.45 |
| window, 85 C, WIN high (ns) | 1.9524 | 2.0255 |
| window, 85 C, WIN low (ns) | | 2.0248 |
| slack, 85 C (ns) | | 0.710 |

With the drawn loads the replica no longer ends the window at ss_cold: MLC falls within 1 ps of the same instant with WIN high and WIN low, so it is MLCI, at the end of P1, that ends it. The window is 2.03 ns at both temperatures, and the margins rose because the matched lines charge for longer. At tt the replica still ends the window 0.6 ns before MLCI would (the table above). The window's gates and the MLC gate were sized against the estimates; sizing them for the drawn loads belongs with the window's trim to its slack. `race_model` at tt on the same commit gave `model_agreement` 6.96 mV (5.2 mV in the `.ci/run` of 5ce0a72).

## Test-charge window

The same figures in the `.ci/run` of e49537d, with the drawn array's wire loads in both benches (see Drawn array). At ss_cold the end of P1 ends the window.

| Corner | Temperature | window (ns) | slack (ns) | needed (ns) | matched line above threshold (mV) | missing line below it (mV) | margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | -20 C | 1.77 | 0.77 | 0.17 | 447.6 | 313.3 | 760.8 |
| tt | 85 C | 1.86 | 0.83 | 0.20 | 423.0 | 280.8 | 703.7 |
| ss_cold | -20 C | 2.02 | 0.78 | 0.13 | 409.7 | 332.9 | 742.6 |
| ss_cold | 85 C | 2.03 | 0.71 | 0.16 | 328.4 | 314.3 | 642.7 |
| sf_cold | -20 C | 1.72 | 0.75 | 0.16 | 438.1 | 296.7 | 734.8 |
| sf_cold | 85 C | 1.82 | 0.79 | 0.18 | 423.4 | 275.7 | 699.1 |
| fs_hot | -20 C | 1.81 | 0.80 | 0.18 | 453.0 | 313.4 | 766.4 |
| fs_hot | 85 C | 1.88 | 0.86 | 0.21 | 414.2 | 274.6 | 688.8 |
| ff_hot | -20 C | 1.40 | 0.62 | 0.15 | 427.1 | 285.4 | 712.5 |
| ff_hot | 85 C | 1.46 | 0.67 | 0.16 | 397.4 | 241.5 | 638.9 |

In the 100 mismatch samples at ss_cold the window's spread was 13.6 ps at -20 C and 13.7 ps at 85 C, the matched line's distance from the threshold spread 19.3 and 21.5 mV, and the slack never fell below 0.69 and 0.63 ns.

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

The replica gives about three times the slack needed at every point (2.7 to 3.3 times). At ss_cold, 85 C, the window still ends 0.17 ns before the end of P1 would end it (2.12 ns with WIN low). At 1.32 V, run outside CI at the crossings (see [Corner crossings](crossings.md)), the window is 0.79 ns at ff, -20 C, and 0.85 ns at ff, 85 C, with 0.27 and 0.31 ns of slack and every decision right.

In the 100 mismatch samples of the critical row at ss_cold, where the replica draws its own mismatch, the window's spread was 36 ps at -20 C and 35 ps at 85 C, and the slack never fell below 0.53 ns.

Until 3ba0a36 the README gave these times of MLC and LE at ss_cold, 1.08 V: MLC rose at the controllers 0.88 ns into P1 and, with WIN high, fell 0.21 ns (-20 C) and 0.32 ns (85 C) into P2, and LE rose 0.55 ns into P2, so the two did not overlap, while with WIN low MLC fell 0.06 ns before LE rose. They come from one `signoff sim signoff/tcam.toml critical --corner ss_cold --samples 0` run of a scratch copy of 28ab471 with two more measures of LE, whose margins were those of the `.ci/run` of b93259b (690.8 and 630.8 mV). In the whole macro at ss_cold, -20 C, where the sequencer's outputs take the tt delays, MLC rose 0.71 ns into P1 and fell 0.03 ns into P2 (`energy` at ss_cold, one `signoff sim` run of 28ab471).

### WIN high against WIN low

The energy per search at tt, 1.2 V, was 1.87 pJ with the replica window (1.21 ns on average at the controllers) in the `.ci/run` of 5ce0a72, and 2.62 pJ with WIN low (2.24 ns) in one `signoff sim signoff/tcam.toml energy --corner tt --at win=0` run of the same commit. Taken as a fixed part plus the missing lines' crowbar power times the window, the two runs give 0.73 pJ per ns of window and a fixed part of 0.99 pJ. The slope also holds the replica's own charge to VDD in the run with WIN low (an estimated 0.1 pJ), so the crowbar alone is a little lower.

By phase, the replica window takes 0.54 pJ in P0, 1.21 pJ in P1 and 0.12 pJ in P2 and P3, against 0.52, 1.59 and 0.51 pJ with WIN low. With WIN low the MLC fall comes about 0.3 ns into P2, so part of the crowbar falls there.

## Replica line

`signoff run signoff/tcam_replica.toml` on commit 5ce487a, after `make clean` and `make all`, passed DRC with no violation, matched 262 devices and 102 ports in LVS, and printed the figures below. The `.ci/run` of 5ce0a72 printed the same figures.

| Corner | Temperature | `det_time` (ns) | `v_det` (mV) | `v_stop` (mV) |
|---|---|---|---|---|
| tt | -20 C | 1.142 | 651.3 | 1033.3 |
| tt | 85 C | 1.215 | 588.6 | 954.6 |
| ss_cold | -20 C | 1.402 | 704.4 | 985.7 |
| ss_cold | 85 C | 1.525 | 640.0 | 865.9 |
| ff_hot | -20 C | 0.906 | 601.1 | 1064.3 |
| ff_hot | 85 C | 0.954 | 548.5 | 1019.8 |

The bench cuts MLC after 1.9 ns, the row's bar plus the latch and gate, so the line stops below VDD at every corner. In the 0.5 ns after MLC falls through VDD/2 the line still rises by 23 to 64 mV. In a separate 5 ns run of the same deck at ss_cold and ff_hot it then fell by 5 to 9 mV over the next nanosecond, so the charger was off.

## Sleep and wake

The wake run at ss_cold, one `signoff sim` run of the `standby` bench on c1f5a43, drew 0.05 uA in sleep. Its VDDL current read -0.5 nA, a small current flowing back into the VDDL source.

The standby deck's VDD current is still falling slowly over its averaging window (1.13 uA over 20 to 30 ns and 1.09 uA over 30 to 40 ns, in a separate 41 ns run of the ff_hot deck before the replica), so the 20 to 40 ns average is above the settled value.

With the sequencer's gate netlist in the whole-macro `search`, the switched rail's drop was at most 0.94% and its droop at most 4.29% over the corners in the `.ci/run` of 02ff6c6.

## Race model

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

At tt and 1.2 V the model's margin is 651.2 mV against 646.0 mV on transistors, an error of 5.2 mV (`model_agreement`). The model's static threshold matches the one that the critical row takes from its tied inverter to 0.1 mV at every corner, and its settled miss level matches the free line of `noise.sp` within 0.3 mV. The noise estimate, the total output noise of the settled missing line, is about 0.5 to 0.7 mV, and it is applied to the matched line as well, since it is a small part of a spread of 15 to 20 mV.

### Model against the mismatch runs

The 100-sample mismatch runs of the critical row at ss_cold give a measured spread to hold the model's against. The figures below are from the `.ci/run` of 5ce0a72, whose critical runs printed exactly what those of 02ff6c6 did. The two are taken from different runs (the model at nominal with one-sigma moves, the critical row over 100 random draws of every device), so a measured spread within about 15% of the model's is as close as 100 samples can show.

| Spread at ss_cold, 1.08 V (mV, one sigma) | -20 C, measured | -20 C, model | 85 C, measured | 85 C, model |
|---|---|---|---|---|
| Static threshold | 12.5 | 12.5 | 13.3 | 13.3 |
| Missing line at the MLC fall | 12.1 | 12.2 | 8.6 | 8.8 |
| Matched line at the MLC fall | 22.4 | 13.8 | 22.0 | 13.2 |
| Matched line above the threshold | 26.5 | 18.7 | 26.3 | 18.8 |
| Window (ps) | 36 | 22 (replica alone) | 35 | 23 (replica alone) |

The threshold and the missing line agree. The matched line spreads about 60% more on transistors than in the model. The model holds the window fixed while it moves the lines' devices, and takes the window's own spread from the replica's charger and detector alone, while on transistors the window also moves with the replica's other devices, the window latch, the MLC gate and the sequencer's flops. The matched line is still rising at about 0.44 V/ns when the window ends at ss_cold, 85 C, so the measured window spread of 35 ps alone gives it about 15 mV, which together with the model's 13.2 mV makes 20.3 mV of the measured 22.0 mV. The measured spread of the matched line's distance from the threshold still puts its mean 13.6 sigma from a wrong decision at -20 C and 12.2 sigma at 85 C, and its lowest sample was 252.5 mV.

The failure rate therefore takes the larger, measured spread for the matched line. Its modelled sigma is scaled at every corner by 1.418, the larger of the two ratios at ss_cold (26.46 mV over 18.66 mV at -20 C, 26.26 mV over 18.77 mV at 85 C, from the `.ci/run` of 02ff6c6, whose circuits are those of 5ce0a72), and the model prints both sigmas and says so as it runs. The missing line's measured spread (17.1 and 15.6 mV) is no larger than the model's (17.5 and 16.0 mV), so it is taken as modelled. With the scale the worst failure rate is 1.5e-20, at ff_hot, 85 C.

In the `.ci/run` of e49537d, with the drawn array's loads, MLCI ends the window at ss_cold, and the window's spread fell to 13.6 and 13.7 ps. The matched line's distance from the threshold then spread 19.3 mV at -20 C and 21.5 mV at 85 C, against 17.8 and 19.3 mV in the model, ratios of 1.08 and 1.11. The scale of 1.418 was left as it is, so the failure rate takes a spread about 30% larger than the one measured; with it the worst rate was 1.4e-34, at ss_cold, 85 C.

## Whole-macro decks

Until 385a718, `scripts/deck.py` wrote the whole benches, with one `meas` and one `let` line per node: 5,361 of the 16,124 lines of the project's text files. One `signoff sim signoff/tcam.toml BENCH --corner tt` run of each bench on 02f31c8, with the generated decks, and one on 385a718, with the frames, printed the same value under every name but one (704 names in `search` at tt and again at 1.0 V, 686 in `energy`, 582 in `standby`, covering every measure, `errors`, `per_search` and its three parts, `window`, `idd` and its two parts, `t_wake` and `wake_peak`). Only `margin` moved, by under 0.001 mV (652.08 to 652.0792 mV in `search` at tt, 644.799 to 644.7995 mV in `energy`), because the generated decks composed its two sets of lines from `$&` substitutions, which carry six significant digits, and the checks now take the measured values.

In a scratch copy of the project with one stored level of word 5 deliberately wrong in the energy bench's include, the bench printed `errors = 1` and no `per_search`, so both energy rows failed.

`critical` checks the latches' decisions in P3 and again 0.5 ns after MLP rises for the next slot, when the matched lines have fallen through VDD/2 (0.36 ns after MLP at ss_cold, 85 C), and it ends at 11.3 ns. Ending the run there in place of 12 ns left every figure the same and took about 15% off a run in one comparison on an idle machine.

## Sequencer in cosimulation

The cosimulated sequencer delays each output so that it lags the clock pin by the gate netlist's delay at tt.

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

The figures with the sequencer in Icarus stayed within a few millivolts and 0.4% of those with the gate netlist:

| Figure | Gate netlist, `.ci/run` of 02ff6c6 | Sequencer in Icarus, `.ci/run` of 5ce0a72 |
|---|---|---|
| `search` margin, tt, ss_cold, sf_cold, fs_hot, ff_hot (mV) | 652.4, 704.3, 647.8, 545.5, 550.4 | 652.1, 705.9, 647.6, 545.3, 552.9 |
| `search` margin, tt, 1.0 V (mV) | 592.7 | 594.7 |
| `search` run, each | 10.0 to 10.9 min | 5.8 to 6.3 min |
| `energy` `per_search` (pJ) | 1.864 | 1.870 |

Every whole-macro run printed `errors = 0`. The search energy rose by 0.007 pJ: 0.003 pJ in P0, 0.001 pJ in P1 and 0.003 pJ in P2 and P3, while the window stayed at 1.212 ns. The sequencer's outputs now come as straight 90 ps ramps, and the figure depends on those edges. With 150 ps edges, in one more `signoff sim` run of the cosimulated deck on 5a3d4bf, it came to 1.861 pJ.

## Logic bench

`signoff sim signoff/tcam.toml logic --corner tt` on commit 5233907 printed `failures = 0` (250,669 checks on the RTL and 252,969 on the gate netlist, of which 2,859 and 2,884 in `sleep_and_wake`) and `unknown_outputs = 0` (42 checks on each). The command took 8.0 s on one core. The `.ci/run` of 5ce0a72 printed the same counts.

In one run of the bench with the phase counter's reset made synchronous, `sleep_and_wake` alone failed.

## Place and route

`signoff sim signoff/tcam.toml flow --corner tt` on commit 8e4705a, with an empty `HOME`, printed the figures below, and the `.ci/run` of 5ce0a72 printed the same. The run took 64 s of wall time and 85 s of CPU time on two threads. Earlier runs of the same configuration printed the same figures.

| Row of the specification | Limit | Figure | Binding path |
|---|---|---|---|
| Routed with no violation (`flow_routed`) | 0 | 0 | |
| Slack at the slow corner (`flow_slack_slow`) | at least 0 ns | 0.169 ns | removal of `RST_N` (setup 0.182 ns, `OP[1]` to `KEY[9]`) |
| Slack at the fast corner (`flow_slack_fast`) | at least 0 ns | 0.114 ns | hold within the phase counter |

The slow slack of 0.169 ns is 6.8% of the period. The layout is 160.7 um square, with a core of 15,154 um2 at 54% utilisation. It holds 525 cells: 63 flops, 208 logic gates and inverters, 232 buffers from the flow's port buffering and repair, and 22 clock-tree cells.

With the routing tracks on the cells' grid, detailed routing converged in four passes. With a clock-tree buffer every 100 um in place of 50 um, the root buffer drove all 16 leaf buffers.

## Planted faults

In `signoff sim` runs of a copy of 2fc2380 with the charger fault applied, the critical row's margin stayed above its bar (331 to 671 mV at the ten points), so `margin_1v08` alone would pass it. Its latches decided the missing word as a match at 18 of the 20 points with WIN high or low (`wrong` = 2, at ss_cold too), so `mismatch_1v08` catches it as well, and so does `search_corners`, with 26 wrong bits at sf_cold.

The search-line driver fault was caught by `margin_1v08` until it moved to the drawn word's bench, which drives the word's search lines through the same drivers and costs six short runs in place of eleven runs of the critical row. The word's bench measures its line's crossing only when the line crosses, so that the fault fails the decision rather than voiding the run.
