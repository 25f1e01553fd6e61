# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix that was kept.

## Sequencer

- The phase counter came out of synthesis recoded, with 79 flops and wrong phase decodes. Yosys extracted it as a state machine and re-encoded it. Synthesis now runs with `-nofsm`, so the Gray code of the RTL is kept.
- Slow-corner setup slack was -1.0 ns. READY was a decode of the phase that fanned out to about 75 flop enables without a buffer. READY is now a flop of its own, and ABC is given a delay target and an output load so that it buffers the slot-end enable.
- An input port and a register became one node in the transistor netlist. The register `word[2]` and the port `WORD[2]` differ only in case, and ngspice ignores case. The register was renamed, and the netlist converter now refuses node names that clash in any case.
- `read_slang` numbered the ports out of their declared order, which would have scrambled the pins of the SPICE subcircuit. The flow reads the RTL with `read_verilog -sv`.
- The register that holds CARE for the write codes was first named `care`, which is the port `CARE` to ngspice. The netlist converter refused it, and the register is now `cared`.
- Sixteen buffers were added on the word lines after flattening, because the cells drove hierarchical names. Those names are hidden before `opt_clean -purge`.

## Search-line and write drivers

- The first search-line driver (final stage 0.3 um N, 0.6 um P) took 0.92 ns to settle at ss, 1.08 V, -20 C, against the 1 ns budget. The final stage was widened to 0.5 um N and 1.1 um P.
- Drivers drawn with every device at L = 0.13 um leaked 7 to 9 nA each at ff, 1.32 V, 85 C. The PMOS that are off in the idle state were lengthened (0.18 to 0.3 um). The NMOS stay at 0.13 um, because a longer NMOS of this kit leaks more.
- A 20 ns leakage transient read about ten times high because the inner nodes of the stacks had not settled. Leakage is taken after 2 us in the driver benches.

## Sleep header

- The first pull-down of the header's gate NAND (two NMOS of 0.3 um by 1 um in series) was too weak, and the main header's gate still sat at 0.3 V 60 ns into a wake. A pair of 1 um by 0.3 um made the gate fall over about 10 ns.
- With that pair, the whole-macro search at sf_cold stopped at 46.5 ns with "timestep too small" on the header's control node. At each clock edge the rail's droop couples through the 300 um header into its gate, and the weak pair let the gate dip about 8 mV below ground. Wire loads on the control nodes and a consistent initial state did not help. The expanded netlist (`listing e`) shows the header's devices on the intended nodes. A tighter `reltol` did help, but so did a firmer pull-down, which is also the better circuit, so the pair is now 2 um by 0.13 um. The wake's peak current stays far under 10 mA (see the README).
- The whole-macro standby deck first released RST_N 20 ns after SLEEP fell. The header's wake bench at ss_cold gives 22.1 ns to bring the rail within 2% of VDDL and 25.7 ns until the main header is fully on, so the deck now waits 30 ns, and the host rule in the README is 30 ns.

## Drawn word

- The first DRC run of one drawn bit found five rule classes: pSD.a (the substrate tie's pSD strip 0.26 um tall), Cnt.c and Cnt.g2 (the tie's Activ 0.2 um tall around 0.16 um contacts, with too little pSD past them), and M1.d and M2.d (the via landings under the minimum areas of 0.09 and 0.144 um2). The ties are now 0.3 um of Activ inside 0.36 um of pSD, and each via gets landings of 0.26 by 0.36 um on Metal1 and 0.3 by 0.48 um on Metal2.
- The second run found NW.e (the NWell 0.23 um past its tie, against 0.24), pSD.j (the substrate tie's pSD 0.125 um from the compare stacks' channels, against 0.3) and M2.b (the search line's Metal2 landing 0.06 um from the match-line via). The NWell grew, the substrate tie moved 0.05 um down into the rail, and the match-line via lands on the Metal2 match line itself with no landing of its own. LVS matched from the first run.
- In the controller and sense amplifier, Metal1 tracks 0.16 um tall between two via landings of 0.21 um left a notch of 0.025 by 0.14 um (M1.b). Every track is now as tall as its landings.
- With the charger M2 at 0.3 by 0.3 um, the matched all-care line of the extracted word took 2.23 ns to cross its controller's threshold after MLC rose, at ss, 1.08 V and 85 C, against the 1.7 ns budget. The drawn row is 102 um long against the 80 um of the estimate, and its match line carries 21.7 fF of wiring against 16 fF. The schematic word with the 16 fF estimate already took 1.82 ns there, which the critical row's margin had not shown. M2 is now 0.45 by 0.3 um, and the extracted word crosses in 1.62 ns.

## Benches

- The planted circuit fault (the controller's pre-discharge gate on MLC) stopped being caught once the controller was drawn. Its build failed first, because `signoff extract` refuses a word whose layout no longer matches the patched schematic. With the word left unbuilt, the critical row's runs stopped instead, since the extraction of a mismatched word keeps none of the schematic's inner net names. A crash is no catch, so the fault moved to the search-line driver, which is not drawn.
- The whole-macro decks reach word 0, now the extracted word, three levels down (`xdut.xarray.xw0`). signoff renamed the inner nets of an extracted word named at the top of a deck (`v(xw.x0.d1)` became `v(xw.x0_d1)`), but not at that depth, so ngspice warned of initial conditions on non-existent nodes and stopped with ".ic syntax error". A ten-line deck with the same nesting gives both: `listing e` names the flattened net `xdut.xw0.x0_d1`, the dotted name draws the warning, and an initial condition on such a node whose value comes from `{vdd}` stops ngspice 45 with that error. The deck generator now names word 0's inner nets as the extraction does (`xw0.x0_d1`, `xw0.xctrl_inv`), and no run of the last CI printed the warning.

- The first search run at ff_hot after the revision reported 46 wrong bits: 45 cells in columns 4, 6 and 7 of every word but one had flipped to the never-match state, and one match was lost with them. They all flipped at the same instant, as the word line of the rewritten word rose, with their own word lines and bitlines steady. A rerun with a 20 ps step kept every cell. With the 100 ps step that the print step set as the largest internal step, the solver had settled that edge on the other stable state of idle latches. The expanded netlist (`listing e`) of the ff_hot deck was read for the cell of word 0 in column 7: its access devices sit on `bl1_7`, `bl1b_7`, `bl2_7`, `bl2b_7` and `wl_0`, its latches on `vdd_array` and `vss`, and no node of the listing carries braces. The whole-macro decks now cap the internal step at 40 ps and keep the 100 ps print step. At ff_hot, caps of 20 and 40 ps both kept every cell, with margins of 1139.0 and 1139.8 mV, and 40 ps takes about half as long.

- With the phase lines taken from the sequencer's flop cells and a toggling key, a 50 ps step moved the critical-row margin by 1.3 mV against 20 ps, over the 1 mV allowed. The step is now 40 ps (0.6 mV), at about 1 s more a run.
- The critical row's threshold measure fails when the matched line never reaches the controller's threshold, and a failed measure voids the whole run. A planted fault would then count as a crash, not a catch. The deck now measures the crossing only when it happened, and says so otherwise.
- Critical-row runs took two minutes each, mostly in a 5 ps step limit. The step limit is 20 ps, which moves the margin by less than 0.1 mV.
- The first critical-row run gave 350 mV of margin where the word bench had given 750 mV, and the latch outputs sat near 0.6 V. The storage nodes of both words decayed once the match lines started charging, because the words' supply was a floating node. ngspice had read the net `VDD` of the two word instances as the parameter `vdd`, and made it a node of its own named `{vdd}`; it did so only once a second parameter was defined in the deck. No net of a bench is now named after a parameter: the supplies are `vdd_array`, `vdd_logic` and `vss`. That fixed the bench but not the array, as the next entries show.
- Whole-macro runs spent more than 30 minutes in dynamic gmin stepping before the transient started, with 16 sense-amplifier latches, the compare-stack inner nodes and 78 flops to settle. The runs now start with `uic` from initial conditions on every storage node: the SRAM halves, both nodes of each flop's slave latch, each sense-amplifier latch, and each controller.
- The sequencer's standby current came out at 2.8 uA at ff, 1.32 V, 85 C, against 0.8 uA in the budget, in a run whose stored bits were not checked. The budget was scaled from the slow Liberty with a factor of 2.4, but the kit's cells leak about four times more than that at the fast corner and 1.32 V. Not fixed yet: the standby row is open.
- The tt run of `search` reported 235 wrong bits, with every storage node near 0.2 V at the end and every match line below 0.2 V at the first search. The word subcircuit had 103 ports with `VDD` at node 102, and ngspice 45 protects only the first 99 nodes of an instance line from parameter substitution. Under `signoff`, which defines `vdd` and many more parameters, the word's supply became a floating node named `{vdd}`. Renaming the bench's supply nets had fixed the critical row only, because there the word's supply net was `vdd_array`. An earlier note blamed the measure lines after `run`. The whole-macro decks now pass with all of their check lines, so those lines were not the cause. The supplies now come first on every long port list (word, array, macro and the sequencer's gate netlist), and a test fails on any instance line of the project's netlists and decks with a node past the 99th that is named like a parameter.
- With the supplies fixed, the tt search still reported 26 to 33 wrong bits, every one a preset word that no longer matched or an address bit that followed from it. The reset pin was fed through 1 kOhm and held high. The first step of a `uic` run pulled it to about 0.5 V (the coupling of 78 reset gates against a node that starts from its initial condition), and it took about 0.3 ns to recover, long enough to clear the preset valid bits. An initial condition on the pin did not help. The pin is now driven straight from its source, since these decks never use the reset.
- The first cut's `signoff run` took about 330 core-minutes against a budget of 150: six `search` runs of 27 to 29 minutes and 210 `critical` runs of about 41 s. In 20 ns trials of the search deck at tt, most of the time went into loading the devices and into the sparse solver's reorder and factor steps. The KLU solver halved a trial (404 s to 204 s), and `reltol=3e-3`, `vntol=1e-5` and a 100 ps print step cut it from 526 s to 404 s before that. The search case went from eleven commands to eight and starts in the last cycle of slot 0 (130 ns to 85 ns). The critical row lost its write drivers, which add devices but no decision, and starts from initial conditions without an operating point (about 41 s to 13 s a run). The margin moved by less than 1 mV at each step.

- The first run of the standby bench as a hand-written frame stopped with "indexing a scalar (search_at)". ngspice 45 can't index a vector of one entry, and the standby case has a single search. The checks now walk the search starts, and the energy bench its counted starts, with `foreach` over the vector, and a case of one search runs as one of five does.

## Replica-timed window

- The first break-before-make gate for MLC was an AND4 of MLCI, ISOB, the inverse of MLP and the window enable. At ss_cold, 85 C, MLC then rose 0.21 ns after MLP fell and the controllers' gates fell 0.15 ns later, so the window opened 1.0 ns into P1. A replica-ended window came out within 20 ps of the end of P1. MLC is now a NOR2 of MLP and a NAND3 of MLCI, ISOB and the latch, one gate after MLP falls, and the whole-P1 window at ss_cold, 85 C, is 2.12 ns.
- Run on its schematic, the replica line carried no wiring and crossed well before the drawn lines: the window at ss_cold, -20 C, was 1.35 ns, and the matched line ended it 92 mV below the critical row's threshold. The replica now runs extracted everywhere, with 20.7 fF of drawn wiring on its line against the word's 21.7 fF, as the review's finding on a schematic replica asked.
- With the window ended by the replica, the critical row's threshold, taken where the inverter's output met the charging line, came after the MLC fall and stood above the matched line (`match_above` of -92 mV) while every decision was right. The row now takes the controllers' static threshold from a copy of M3 and M4 with its input tied to its output, and prints `slack`, the time from the matched line's crossing of that threshold to the MLC fall.

## Race model

- With the replica-ended window, the model's margin came out 52.5 mV above the transistors' at tt. The model started each line at 0 V when its charger's gate passed half of VDD, while the transistor line sat near -20 mV after the MLP and MLC edges and its charger was fully on only about 50 ps later. The whole-P1 window had hidden this, since the matched line had settled near VDD by its end. The model now starts each line at its own level in the transient when the gate has fallen to a tenth of VDD, and the error at tt is 5.4 mV.
- With the replica line, its window latch, the static-threshold copy and the full-phase project row, the sign-off run of `tcam.toml` came to 167 core-minutes in the `.ci/run` of a8bc794, each run's wall time summed with eight at once, against a budget of 150. The critical row now ends at 11.3 ns, just after its latches' hold check, in place of 12 ns, which left every figure the same. The search-line driver fault moved from eleven critical runs to six runs of the drawn word's bench, and the `.ci/run` of 02ff6c6 came to 163 core-minutes. A 60 ps step cap on the whole-macro decks saved only 11% at ff_hot and moved the search margin by 2.2 mV, so the 40 ps cap stays. The run is still over the budget, and it is listed open until the sequencer of `search` and `energy` runs through `d_cosim`.

## Sequencer in cosimulation

- A four-bit module with vector ports, behind an ADC and a DAC bridge in `d_cosim` with Icarus, gave no output event, as in the first trial. The module had no `timescale`, so Icarus ran it in whole seconds. The shim advances Icarus in steps of the design's finest precision, so in a run of nanoseconds it never got past time 0 and the logic never saw an input. With `timescale 1ns / 1ps` the same deck gave every output edge. The sequencer's wrapper now sets the timescale, and the RTL is compiled after it.
- With a `d_cosim` delay of 1 ps, a 25 ns trial of the sequencer behind its bridges printed two "time reversal" errors from the Icarus shim and warnings of an output scheduled with an impossible delay. Icarus runs to the end of each step, and an output more than the delay before that end made `d_cosim` cut the step back. The retried step ended short of the output, so Icarus was ahead of ngspice. The delay is now 50 ps, above the 40 ps step cap of the whole-macro decks, so an output always falls within it and no step is cut. The same trial, the whole-macro runs and `tests/test_cosim.py` print no such message.
- ngspice cuts `trtol` from 7 to 1 in a deck with any XSPICE device. The first cosimulated energy run at tt gave 1.855 pJ per search, with 0.119 pJ in P2 and P3 against 0.123 pJ in a run of the same deck with `set xtrtol=7`, which gave 1.866 pJ. The search and energy decks now keep 7, as the decks with the gate netlist have it.

## Drawn array

- The first array tiled each row mirrored about the centre lines of its rails (0.16 and 4.9 um). The cells' ties sit 0.05 um off those lines (0.11 and 4.92 um), so the mirrored contacts overlapped into bars and the mirrored pSD and Activ came within reach of the compare stacks: 4,328 CntB.a1, 1,024 pSD.j and 1,024 Gat.d errors. The controller's ties were moved onto the cells' centre lines and the rows are now mirrored about those, so that each pair of rows overlays its ties exactly.
- The straps of VDDC (the cells) and VDD (the controllers) could not share a well: NWells on two nets must stand 1.8 um apart (NW.b1). The controller was moved 1.1 um further from bit 0, which adds 0.12 fF to each match line (see the run history, Rails).
- Via landings on the kit gates' pins put Metal1 beside the pins' neighbours (M1.b), and pin positions taken from the cells' LEF fell off the 5 nm grid. Vias onto a pin now use the pin as their landing, and every via centre is on the grid.
- The ISOB strap stopped 3.3 um short of the top word's gate, whose B input floated. LVS found one net with one gate pair in the layout only.
- The VSL bus's first via stack sat on the left end of the columns' Metal2 track, where Via2 needs a Metal2 end cap (V2.c1). The track now runs 0.3 um past the left column.
- At ss_cold the bench's write cadence of 1 ns a word, chosen on the schematic array, was too short for the drawn one: 40 stored nodes were wrong, all of word 0, whose writes began while WE (133 fF of wire on the two Metal1 tracks of every column) was still rising, and at least one 1 in most other words, so 25 decisions were wrong too. The bench now takes the cadence as a parameter, and `make array-corners` writes at 2 ns a word at ss_cold, where every bit was written. The whole-macro `search` at ss_cold writes in full slots and was right in every run.
- With the drawn loads on MLC (35.9 fF against 11 fF estimated) and on the window latch's nets (3.3 to 6.4 fF against none), the replica's path from its crossing to the fall of MLC takes longer than the end of P1 at ss_cold. In the critical row at ss_cold, 85 C, the replica line crossed VDD/2 1.47 ns after MLC rose, DETB fell 0.25 ns later, `crossed` 0.20 ns after that and `done_b` 0.15 ns after that, while MLCI had already ended the window. MLC then falls at the same time as LE rises: MLC crossed VDD/2 50 ps before LE did and reached 10% of VDD 55 ps after, so the two overlap in their tails. Every decision was right at every corner and in the 200 mismatch samples, and the margins rose, since the matched lines charge longer. Not fixed yet: the window's gates, the detector's output and the MLC gate are to be sized for the drawn loads with the window's trim to its slack. These times come from the critical deck of a `.ci/run` of b313452 (the same deck as in later runs) at ss_cold, 85 C, rerun with measures of LE, MLCI and the latch's nodes added.
