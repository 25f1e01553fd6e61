# Design failures

Each entry is a failure met while the first cut was designed, with its cause and the fix that was kept.

## Sequencer

- The phase counter came out of synthesis recoded, with 79 flops and wrong phase decodes. Yosys extracted it as a state machine and re-encoded it. Synthesis now runs with `-nofsm`, so the Gray code of the RTL is kept.
- Slow-corner setup slack was -1.0 ns. READY was a decode of the phase that fanned out to about 75 flop enables without a buffer. READY is now a flop of its own, and ABC is given a delay target and an output load so that it buffers the slot-end enable.
- An input port and a register became one node in the transistor netlist. The register `word[2]` and the port `WORD[2]` differ only in case, and ngspice ignores case. The register was renamed, and the netlist converter now refuses node names that clash in any case.
- `read_slang` numbered the ports out of their declared order, which would have scrambled the pins of the SPICE subcircuit. The flow reads the RTL with `read_verilog -sv`.
- Sixteen buffers were added on the word lines after flattening, because the cells drove hierarchical names. Those names are hidden before `opt_clean -purge`.

## Search-line and write drivers

- The first search-line driver (final stage 0.3 um N, 0.6 um P) took 0.92 ns to settle at ss, 1.08 V, -20 C, against the 1 ns budget. The final stage was widened to 0.5 um N and 1.1 um P.
- Drivers drawn with every device at L = 0.13 um leaked 7 to 9 nA each at ff, 1.32 V, 85 C. The PMOS that are off in the idle state were lengthened (0.18 to 0.3 um). The NMOS stay at 0.13 um, because a longer NMOS of this kit leaks more.
- A 20 ns leakage transient read about ten times high because the inner nodes of the stacks had not settled. Leakage is taken after 2 us in the driver benches.

## Benches

- Critical-row runs took two minutes each, mostly in a 5 ps step limit. The step limit is 20 ps, which moves the margin by less than 0.1 mV.
- The first critical-row run gave 350 mV of margin where the word bench had given 750 mV, and the latch outputs sat near 0.6 V. The storage nodes of both words decayed once the match lines started charging, because the words' supply was a floating node. ngspice had read the net `VDD` of the two word instances as the parameter `vdd`, and made it a node of its own named `{vdd}`; it did so only once a second parameter was defined in the deck. No net of a bench is now named after a parameter: the supplies are `vdd_array`, `vdd_logic` and `vss`.
- Whole-macro runs spent more than 30 minutes in dynamic gmin stepping before the transient started, with 16 sense-amplifier latches, the compare-stack inner nodes and 78 flops to settle. The runs now start with `uic` from initial conditions on every storage node: the SRAM halves, both nodes of each flop's slave latch, each sense-amplifier latch, and each controller.
- The sequencer's standby current came out at 2.8 uA at ff, 1.32 V, 85 C, against 0.8 uA in the budget, in a run whose stored bits were not checked. The budget was scaled from the slow Liberty with a factor of 2.4, but the kit's cells leak about four times more than that at the fast corner and 1.32 V. Not fixed yet: the standby row is open.
- Open: the tt run of `search` reported 235 wrong bits, with every storage node near 0.2 V at the end and every match line below 0.2 V at the first search. The energy deck shows the same fault at its first search: with MLC high and MLP low the match lines stay at 0 V. The waveform depends on the text of the control section that follows `run`. The energy netlist run to 16 ns with two measures after `run` charges the matched line to 1.11 V and leaves the one-bit-miss line at 0.12 V, as it must. The same netlist with the deck's own 1,350 measure and check lines after `run` leaves both lines near 0.03 V. Either half of those lines gives the fault, while 700 added `echo` lines or 700 added measures of the supply do not. The cause is not known. A memory fault in ngspice or in the compiled device model is suspected, since the dependence is on commands that are executed only after the simulation has finished. Until it is found, the whole-macro rows stay open, and the energy and standby decks give no figure from a run whose stored table or searches are wrong.
