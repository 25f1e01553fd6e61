Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding of that first round (R1 to R8) was shown with a failing case worked by hand from the kit's model cards, cell netlists and Liberty files; none of them was simulated during the review. The table gives the fix that the plan took and the test or run that covers it. A run marked pending has not been made yet. Those of the first three rounds are listed in ``signoff/pending``, and those of the fourth wait for the parts that they test to be built. Findings R9 to R14 come from a second round, held after the first cut had been measured with block benches at the typical, slow and fast corners, and they gave rise to the power-gated revision of the plan. Findings R15 to R19 come from a third round, on the plan of the replica-timed window. Findings R20 to R24 come from a fourth round, on the plan beyond the specification (the rails, the array drawn whole, low-swing search lines and drowsy retention), read against the figures of the ``.ci/run`` of d6205e6 by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An all-care matched word also charges the inner node and channel of one compare stack in every cell, which adds about a third to the match-line capacitance. Budgeted on the wire alone, the line ends P1 below the inverter threshold at 1.08 V and the match is lost.
     - high
     - Budgets use C_eff, the charge per volt of an all-care matched word up to the threshold, from a block transient. The matched word of ``critical`` is all-care, and only the other fifteen words take the extracted net capacitance.
     - ``critical`` (``margin_1v08``) at every corner; the race model's charge bench, which prints ``c_eff`` at every corner.
   * - R2
     - A charger limited to a fixed fraction of the stack current cannot also charge the matched line past the threshold in time, because the line's load grows with the stack width as fast as the allowed current.
     - high
     - The ratio rule was dropped. The stack only has to hold the one-bit-miss line below 200 mV at sf, and the charger is sized from C_eff times V_M over 1.7 ns.
     - ``critical`` at sf_cold and fs_hot; the race model's current benches at every corner.
   * - R3
     - The skewed corners of the kit are half steps, so the slowest matched line is at ss, where the charger is slow and the inverter threshold is high, and the charger loses current when hot. No corner ran a slow PMOS hot.
     - high
     - The crossing and the charger current are budgeted at ss at -20 and 85 C, and the corners include fs_hot.
     - ``search_corners`` at fs_hot; ``margin_1v08`` and ``mismatch_1v08`` at 85 C.
   * - R4
     - A spread built from threshold and mobility terms alone leaves out the width and length offsets that the kit draws per device, and can overstate the sigma of the race by a factor that turns 1e-6 into 1e-3.
     - high
     - The model takes all four per-device terms, each found by perturbing that device in its block bench, and the measured spread of the 100-sample ``critical`` run is held against it.
     - ``fail_rate_1v08`` from the race model, which perturbs each of the four terms of the charger, the inverter and the missing stack one sigma at a time in its block benches; the model's unit tests; the comparison of the model's spread with the 100-sample ``critical`` runs at ss_cold, recorded in the run history, whose larger matched-line spread the failure rate uses.
   * - R5
     - The model's window and capacitance differ from what the controller sees: charging starts only after MLC has passed its buffer and the controller, and the stack devices cut off as the line rises, so a constant capacitance is wrong by 50 to 100 mV.
     - medium
     - The model measures its window at the controller in its own transient and uses Q(V) from a block bench that ramps the line with a stored word and key.
     - ``model_agreement``.
   * - R6
     - Registering every input and output gives about 90 flops and a 10,000-device search deck, and sixteen writes make the run last longer than signoff's default limit.
     - high
     - The key and the write data share one register, the sequencer keeps no register that the array holds, ``search`` writes four words and presets twelve, and the other whole-macro benches start from initial conditions.
     - The timed tt run of ``search``, recorded in the run history.
   * - R7
     - With the valid mask applied one edge after the match was registered, a write or invalidate in the slot after a search changed that search's result.
     - medium
     - The valid state now lives in the array, so no mask is applied. The match register takes the latch outputs at the edge that ends the search slot, before a write or invalidate in the next slot can change the word.
     - The ``back_to_back`` case of the logic bench, which follows a search at once with a write or an invalidate of each of the sixteen words.
   * - R8
     - The standby split put too little current in the logic and too much in the cells, and the lines added up to more than the limit.
     - medium
     - Logic 0.8 uA, cells 0.3 uA, periphery 0.4 uA and 0.5 uA spare, with fewer flops as in R6.
     - ``standby_current``, with ``standby`` printing the VDD and VDDL currents apart.
   * - S1
     - The sensing-margin row is held to schematic words, while the specification asks for the margin of the extracted row. Layout parasitics could take the margin under 200 mV while the schematic figure passes.
     - high
     - ``critical`` takes ``margin`` from two copies of the drawn word, extracted, one matched and one missing by one bit, and keeps ``wrong`` on schematic words for the mismatch samples.
     - ``margin_1v08`` and ``mismatch_1v08``.
   * - S2
     - Twelve of the sixteen word lines are never driven in the array benches, so a swapped word line in the array netlist would pass every bench, and a reset at the start of a deck would mask the preset words.
     - medium
     - The array netlist is hand-written, and a test checks each word's word line and output, and each pin of the array and the sequencer, against its net. A short deck that writes a different word to each of the sixteen addresses through the sequencer is still to be built.
     - ``tests/test_macro_netlist.py`` for the netlist, and the logic bench, which writes every address through the gate netlist in Icarus. The transistor deck is not built and stays listed in ``signoff/pending``.
   * - R9
     - At ff, 1.32 V and 85 C a kit flop leaks about 23.5 nA, so the first cut's 78 flops and 224 other cells draw about 2.8 uA against a standby limit of 2 uA for the whole macro.
     - high
     - The valid state lives in the array (an invalidate writes the never-match state into all 16 cells of the word), the logic sits behind the ``tcam_sleep`` header on VDDL with a SLEEP pin, and idle bitlines float. The sequencer has 62 flops.
     - ``standby_current`` at ff_hot. The invalidate, miss and rewrite of word 13 in ``search``.
   * - R10
     - With the array clamp held by SLEEP alone, flops that wake up in a write state raise a word line onto floating bitlines and corrupt the table.
     - critical
     - The clamp on VDD holds while SLEEP is high or RST_N is low (``ISOB`` in ``tcam_array``), and the host releases the reset after t_wake.
     - ``standby``: the write window, WE, SE and MLC flops start set with the rail empty, the macro wakes with RST_N low, and any word line, WE, SE, MLC or LE above 10% of VDD, or MLP below 90%, before the reset is released counts as an error. A search and a check of all 512 stored bits follow.
   * - R11
     - Clamps on the 48 driver inputs add about 0.3 uA of leakage, and write codes that follow the key cost search energy.
     - high
     - The search-line and write drivers gate their own input stages with SE and WE, so their data inputs may float, and the sequencer holds the write codes D1 and D2 low outside write slots.
     - ``standby_current`` and ``search_energy``.
   * - R12
     - A header sized for leakage drops far more than 2% under the logic's current at 400 MHz, and a wake at ff_hot pulls tens of mA into the empty rail.
     - high
     - Budgets for the rail's drop and droop and the wake's peak current, a MIM decap on the switched rail, and a trickle device switched on first.
     - The project rows ``rail_drop`` and ``rail_droop`` on the header's own bench (``sleep_rail``), which runs the sequencer's gate netlist behind the header at 400 MHz at ss_cold. ``search`` runs the sequencer in Icarus since the run time was cut, and ``standby`` keeps the gate netlist on transistors. The project row ``wake_peak`` holds the wake's peak current at ff_hot, and t_wake was recorded at ss_cold (see the README).
   * - R13
     - A reset in the middle of a write leaves a word that holds part of the old rule and part of the new one.
     - medium
     - The host rewrites or invalidates any word whose write a reset interrupted.
     - The host rule in the README, and the ``reset_in_write`` case of the logic bench, which resets in P0, P1 and P2 of a write and checks that the word line drops at once and that the rewrite works.
   * - R14
     - The critical row could pass a failing design: its latches started at the right values, its phase edges did not follow the sequencer, its key never toggled and it never ran at 1.32 V.
     - medium
     - The latches start holding the wrong decision, the phase lines come from the sequencer's own flop cells and the array's edge gates, the key toggles eight bits from a previous search, and the deck prints each line's distance from the controllers' static threshold beside ``margin``. The first cut's MLC rose 102 ps before MLP fell at ss_cold, -20 C. MLC now rises only once MLP has fallen.
     - ``margin_1v08`` and ``mismatch_1v08``; ``critical`` at ff_hot and 1.32 V among the crossing runs.
   * - R15
     - The replica-timed window's saving was overstated: about 0.44 pJ of P1 does not depend on the window, and a window short enough for 0.9 pJ in P1 would end before the nominal matched line crosses.
     - high
     - Energy is taken as a fixed part plus the crowbar power times the window, fitted from runs with two windows. ``done`` is latched, set by the replica's crossing and reset by MLP, and MLC's fall stops the replica's own charger.
     - ``search_energy`` and ``search_energy_stretch`` in the replica mode; the fit from the runs with WIN high and low, recorded in the run history.
   * - R16
     - The replica's error is common to every line of a die, so a root-sum-square slack lets about 1% of dice exceed the failure rate.
     - high
     - The slack needed is the linear sum of 4.75 sigma of a line's crossing time and 3 sigma of the replica's. The detector is twice the controller's inverter in W and L. The race model judges the lines with the replica 3 sigma early and prints the share of dice over the limit.
     - ``fail_rate_1v08`` from the race model in the replica mode at every corner, with ``slack``, ``slack_needed`` and ``dice_over_limit`` beside it.
   * - R17
     - A schematic replica against drawn lines has a systematic offset as large as the slack.
     - high
     - The replica is drawn by the word's layout script, as a variant with the data gates on VSS, and runs extracted wherever it appears. The slack is measured between the drawn replica and the drawn matched line, in the same run.
     - ``signoff/tcam_replica.toml`` (DRC, LVS, extraction and ``det_time``); ``critical`` and the race model with the extracted replica, which print ``slack``.
   * - R18
     - The run-time table did not add up, and a second mode would have doubled the whole-macro runs.
     - high
     - The replica mode is the default and takes the locked rows. The full-phase mode keeps one project row of ``critical`` at the ten corner and temperature points, without mismatch runs.
     - The wall time and core count that ``.ci/run`` prints, and the split recorded in the run history.
   * - R19
     - Two budgets no longer matched the landed circuit: the miss line's 200 mV bar and the energy split.
     - medium
     - The miss line is held by its distance below the threshold, and the energy budget gives the measured split.
     - ``critical`` (``miss_below``) at every corner; ``energy``.
   * - R20
     - With low-swing search lines, the search-line device (0.4/0.13 um) of a one-bit miss's conducting stack has its gate at 0.7 VDD. At ff, 1.08 V, 85 C the miss line then settles only 64 to 191 mV below the threshold (115 to 208 mV at 0.75 VDD), against 246 mV at full swing, and at ss_cold the stack sinks less than the charger's current, so only the window's end keeps the line low. Holding 200 mV needs a level near 0.8 to 0.85 VDD, which saves only 0.02 to 0.04 pJ net.
     - high
     - The mode is evaluated before it is built, with the race model over the search-line level, the search-line device's width and the charger's current at the ten corner and temperature points, and confirmed on the critical row. It is built only if one point keeps every line 200 mV from its threshold and saves at least 0.1 pJ net. Otherwise the evaluation is recorded as the reason that the mode is not offered.
     - The race model's evaluation of the low-swing mode over the search-line level, confirmed on ``critical``. Pending, since the mode is not built.
   * - R21
     - While ``LSW`` is low the bypass holds ``vsl`` and its reservoir, about 9.6 pF for a 5% droop with sixteen lines rising, at VDD. Once ``LSW`` rises the pass device only sources and idle slots hold the lines low, so nothing removes the 3.1 pC between VDD and the low-swing level at ss_cold. Dumping it costs about 4.1 pJ per change of mode, some 70 searches' saving.
     - high
     - The reservoir is disconnected and held at the low-swing level while the mode is off, and only ``vsl`` is pulled down. The cost of a change of mode is counted in the break-even rate.
     - The settling row of ``vsl`` from ``LSW`` rising at ss_cold, if the mode is built. Not yet run.
   * - R22
     - An ``array`` bench at six points, with sixteen writes and sixteen searches in 10 ns slots, takes 21 to 28 minutes a run with extraction, 126 to 168 CPU-minutes. With the whole-macro runs, the low-swing rows and 200 retention samples the plan came to about 330 CPU-minutes against its 170, and reading each rail's settled idle current takes microseconds of simulated time at the 40 ps step.
     - high
     - ``array`` runs at tt in CI, with the writes at a short cadence and a few searches. Its other corners and the settled leakage split are a make target whose results are recorded. Retention runs 100 samples at one corner, and the low-swing evaluation runs outside CI.
     - The CPU-minutes of ``/usr/bin/time -v .ci/run`` on a clean clone of e49537d: 150.2 CPU-minutes (user plus system), 31.7 minutes of wall time on eight cores, recorded in the README. ``array`` runs only at tt in CI (4.3 minutes), with sixteen writes at 1 ns a word and four searches; its other corners and the settled leakage split are ``make array-corners``.
   * - R23
     - Of the 1.30 uA at ff_hot, 0.13 uA comes from VDDL and the 27 kit gates on VDD that stay on draw at least 0.12 uA, which leaves at most 1.05 uA in the latches. Lowering ``vddc`` by about 0.3 V reduces their subthreshold leakage only through DIBL, by about a factor of 2.1, so drowsy retention reaches about 0.75 uA at best against a goal of 0.5 uA.
     - medium
     - The budget is 0.8 uA. The goal of 0.5 uA needs a lower, regulated retention level or the idle periphery switched off as well, decided from the array's split by rail.
     - The standby row with retention at ff_hot, once drowsy retention is built; not yet run. The array's split by rail without retention is measured (``make array-corners`` on 3ba0a36, ff_hot, settled): 681.6 nA from VDDC, 361.9 nA from VDD and 43.6 nA from VSL.
   * - R24
     - The fit of 0.99 pJ plus 0.73 pJ per ns of window needs a 0.84 ns window at tt for 1.6 pJ, 31% shorter than the 1.21 ns measured. At the tightest point (ff, 1.08 V, -20 C, with 0.41 ns of slack against 0.15 ns needed) keeping 1.5 times the needed slack allows a cut of 0.185 ns, about 1.73 pJ, and even no spare slack gives 1.68 pJ.
     - medium
     - The budget is 1.75 pJ from trimming the window. Lower figures must come from the fixed part, of which P0 is 0.54 pJ, located by the array's split by rail.
     - ``energy`` at tt, and the ``slack`` of ``critical`` against the race model's ``slack_needed`` at the ten corner and temperature points. With the drawn array (``.ci/run`` of 3ba0a36) the energy is 2.33 pJ and the window 1.45 ns at tt, and the slack 4.1 to 5.9 times that needed; the split by rail puts 0.065 pJ of the array bench's search on VSL and 1.87 pJ on VDD.
