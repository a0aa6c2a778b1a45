Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below is a failing case worked through the plan, with the change it caused and the test or run
that covers it now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The switch junctions, in series with the p-well to deep n-well junction, put 0.1 to 0.2 pF on every
       x, T and y node. With the textbook element values the network gives several degrees of RMS error
       and return loss near or below 10 dB at the capacitor corners.
     - high
     - Ls, Cs, Lp and Cp are solved with both states of each switch network in the cascade
       (``make sizing``). Deep n-wells are fed through res_high_po, and the well diodes carry areas.
       With the textbook values the same cascade gives 4.04 deg and 12.3 dB at tt, and solved, 0.08 deg
       and 22.0 dB (see ``doc/network_sizing.rst``).
     - ``sparam`` at tt, ss_cold and ff_hot on the extracted cores in CI, and ``make crossings`` with
       the opposite passive corners (``doc/crossings.rst``).
   * - R2
     - One whole-circuit transient with an RF tone needs 24 to 37 min per corner, and compression with
       bias settling at every step up to 72 min.
     - high
     - Separate ``wake`` and ``function`` decks of 2.1 and 2.5 us, 130 ns power steps in
       ``compression``, and ``minutes`` set in the configuration.
     - CPU time of the three decks per corner, in ``doc/cpu_time.rst``.
   * - R3
     - A planted fault judged on a whole-circuit row puts two long runs on the CI critical path.
     - medium
     - Every planted fault is aimed at ``sparam``, the logic bench, the flow, a layout check or the model.
     - The planted faults ``swapped_gate_feeds`` (``sparam``), ``body_tap_open`` (LVS of hplp45),
       ``dropped_reference_hold`` (``logic``, 140 failures) and ``unbiased_deep_nwell`` (``model``,
       2.94 deg against the model at every corner). The circuit slips that did not move the model are in
       ``doc/failures/model_fault_choice.rst``. CI wall time with all four, in ``doc/cpu_time.rst``.
   * - R4
     - The supply current window after ready can hold a word step, and gate charge still flowing after
       ready adds current.
     - medium
     - ``wake`` takes 4 clock cycles with the word held, starting 300 ns (over five gate time constants)
       after the last change of b45 or b90. With the word held every cycle draws alike: at tt 4 cycles
       read 2.423 uA and 16 cycles 2.428 uA.
     - ``wake`` prints ``last_switch_us`` and ``idd_window_us`` beside ``idd_ua``.
   * - R5
     - A word change after ready leaves ready high for about 0.35 us while the phase moves.
     - medium
     - ready falls on the edge that applies a change and rises READY_CYCLES later.
     - The ``logic`` bench (``benches/logic/sequencer_bench.sv``, RTL and gate level) checks on every
       clock cycle that ready is never high while the modelled phase moves or differs from b90 b45,
       through word changes with ready high and with ready low. ``function`` prints
       ``settle_margin_min_ns``, the least time by which the phase settled before ready.
   * - R6
     - The wake-up figure can be fooled: switches that never move read 0, a lost hold shortens it, and a
       short final window hides a slow tail.
     - medium
     - No figure unless the final phase is 135 +/- 5 deg from the reference, and the reference held
       through the synchroniser and SETTLE_CYCLES. The final phase is taken in the last 20 ns, more than
       1 us after the switches moved.
     - ``benches/wake_post.tcl`` and its refusal cases in ``tests/wake_post.test``. The ``logic`` bench
       checks the hold on every wake-up, and the planted fault ``dropped_reference_hold``, which applies
       the word before SETTLE_CYCLES have passed, fails it.
   * - R7
     - en rising 1 ns after a clock edge falls in the removal window at ss_cold, so the bench may not show
       the worst latency.
     - low
     - en rises 10 ns after a clock edge at every corner.
     - ``wake`` and ``function`` stimulus.
   * - R8
     - With en high while vdd ramps, no register is cleared and the hold can be skipped.
     - low
     - en must be low while vdd ramps. The datasheet states it.
     - The ``logic`` bench case that starts with en high. In simulation b45, b90 and ready stay unknown
       until en falls, in the RTL and at gate level. Started from each of the 130 defined register
       states of the RTL with word 11 held, 65 apply the word before the hold has passed, 48 raise
       ready while the phase is not the word, and 1 never raises ready until the word changes or en
       toggles. Taking en low recovers from every state. These outcomes are printed and not counted as
       failures, and the datasheet states that en must be low while vdd ramps.
   * - R9
     - The off shunt stack carries 2 V_T / cos(theta/2), 0.68 V peak at +3 dBm in unit90.
     - low
     - Corrected in the plan. Sp stays a stack of two.
     - ``compression`` at ff_hot.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Magic extracts no device for the p-well to deep n-well junction, so an extracted core would lose
       most of its node capacitance, and the network could be tuned to a circuit that silicon is not.
     - high
     - Every p-well and deep n-well of a core is a core port (``pw1_p`` to ``pw4_n``, ``dnw_p``,
       ``dnw_n``). The kit's pw2dn and ps2dn diodes sit in ``clasp_rf`` on those ports, so schematic and
       extracted runs carry the same junctions. Their areas and perimeters are the drawn wells.
     - ``sparam`` on the extracted cores at every corner in CI, with Magic's linear copies of the
       junctions taken out (F2).
   * - S2
     - ready can be high for a word that is not applied yet: a host that samples ready on the edge after
       a change still sees the old high value, and a change made before the first ready could be
       applied late.
     - medium
     - After the first load every change is applied on the next edge and restarts READY_CYCLES, even
       while ready is low. ready is valid from the second clock edge after a change, as the datasheet
       states.
     - The ``logic`` bench: a host that samples ready from the second edge after a change always
       finds the applied word, including a second change while ready is low.

Review of the first cut
-----------------------

The first cut was read as a whole, netlists, decks, measurement code and figures, and a multi-finger
nfet from the kit's generator was extracted to settle the facts of the layout (F1 to F7). The plan's new
sections on layout, the model, the logic flow and CPU were then reviewed as the plan was (P1 to P3).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The switches carried 0.29 um2 of drain and source area per um of width, where the kit's
       generator gives 0.165 um2 per finger side, so the network was solved around too much junction
       capacitance.
     - medium
     - ad, as, pd and ps of every switch and the well areas come from the drawn cores. ``make sizing``
       solves the network on the extracted netlists. With the textbook values the extracted cores give
       9.92 deg and 8.2 dB in the sizing cascade, and with the solved values 0.10 deg and 22.0 dB.
     - ``sparam`` on the extracted cores at every corner in CI, ``make sizing``
       (``doc/network_sizing.rst``).
   * - F2
     - Magic extracts the well junctions as linear capacitors, and ``core_wells`` holds the kit's
       diodes on the same nets, so each junction would be counted twice.
     - high
     - The kit's diodes stay, because they carry the reverse bias (at 1.8 V the pw2dn junction has 0.62
       of its zero-bias capacitance and the ps2dn junction 0.48) and the capacitor corners. The netlist
       that every run simulates is Magic's extraction with its well junction capacitors taken out by
       ``layout/own_extraction.tcl`` (620 fF a core, about a quarter of Magic's capacitance), given
       through the ``extracted`` key.
     - One ``sparam`` run at tt with each choice, fingers one device each: kit diodes 1.468 dB,
       0.315 deg, 22.03 dB; Magic's capacitors alone 1.450 dB, 1.378 deg, 20.55 dB.
   * - F3
     - One transistor per finger: 48 and 24 fingers a switch would add about 1,150 devices to the
       whole-circuit transients.
     - high
     - 40 um fingers (12 and 6 a switch, 72 a core), and the simulated netlist joins the fingers of
       each switch into one device of m fingers (``doc/failures/joined_fingers_stall.rst``).
     - CPU of every long run from the CI log, ``doc/cpu_time.rst``.
   * - F4
     - The MIM bottom plates couple to the substrate and sat in no wire load.
     - medium
     - Every bottom plate is on the T node of its line, in both lines, where the shunt arm absorbs it.
       The extracted netlist carries the plates, and the network is solved with them.
     - ``sparam`` and ``mismatch`` on the extracted cores.
   * - F5
     - The body driver's comment claimed an on nfet with vdd at 0 V, and the gate feed's comment a
       ratio that the gate capacitance does not give.
     - low
     - Both comments corrected: the gate of a series switch is 0.42 pF off and 0.73 pF on at tt, so
       40 kohm is over 250 times its reactance at 2.44 GHz.
     - Reading of ``circuits/bias_driver.spice``, ``hplp45.spice`` and ``hplp90.spice``.
   * - F6
     - The worst-of picks of ``sparam`` and ``mismatch`` were ngspice control code with no test.
     - low
     - The decks write their data, and ``benches/sparam_post.tcl`` and ``benches/mismatch_post.tcl``
       compute the figures. The tt figures were unchanged to six digits.
     - ``tests/sparam_post.test`` and ``tests/mismatch_post.test``: known answers, lag sign and wrap,
       the worst first and last in word, port and frequency order, missing and garbled input.
   * - F7
     - ``tests/cases/rc_lag.dat`` was a committed ngspice waveform.
     - low
     - The known-answer test runs ``tests/cases/rc_lag.cir`` in ngspice in a scratch folder.
     - ``tests/measure.test``, which fails when ngspice is missing or fails.
   * - P1
     - After extraction the compression deck, with no sequencer, grows about twentyfold and becomes
       the longest run.
     - high
     - Steps at 0 dBm (gain reference) and from +10 to +22 dBm in 2 dB steps of 80 ns, 0.60 us a word
       where it was 1.57 us. The post script fails a run whose gain still drifts by more than 0.01 dB
       within a step. Fingers joined as for F3.
     - Compression CPU from the CI log, ``doc/cpu_time.rst``.
   * - P2
     - Nine long decks at 10 minutes each would take CI near an hour on two cores.
     - medium
     - At most 8 minutes of ngspice CPU a long deck, 60 CPU-minutes of simulation in all, and
       ``minutes = 30`` on the long benches for slower machines.
     - ``doc/cpu_time.rst`` from the CI run.
   * - P3
     - A model whose state is a parameter can't show word changes or wake-up, and a logic bench plant
       with a typed-in time constant checks ready against nothing measured.
     - medium
     - The model takes b45 and b90 with the fitted gate time constant, and the logic bench's plant
       uses the slowest settling that ``function`` measures on the extracted cores.
     - The ``model`` bench fits tau_s and tau_p to the gate waveforms of each core at the corner and
       prints the 2 deg settling time after a control step each way, for the model and for the
       transistors (``doc/datasheet.rst``, Behavioural model). The ``logic`` bench's plant settles in
       42 ns, from ``function`` at ff_hot on the extracted cores.

Review of the signed-off macro
------------------------------

The signed-off macro and the plan for drawing the whole of it were reviewed as the plan was. The rows
below are those that the drawn macro and the 180 degree unit answer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - With b45 and b90 inside a flat macro, an ``.sp`` deck has word 00 alone, so a band-wide RMS
       row on the drawn macro can't be measured.
     - high
     - The RF part is drawn as ``rf_block``, with b45 and b90 as pins, and judged by an ``.sp`` deck on
       its extraction. ``clasp_macro`` adds the sequencer and is judged by DRC, LVS, its LEF and its
       supply current.
     - The ``rf_sparam`` row of ``signoff/rf_block.toml`` at every corner (``doc/rf_block.rst``), and
       the ``supply`` row of ``signoff/clasp_macro.toml`` at tt, a short transient of the extracted
       macro with no RF tone (``doc/macro.rst``).
   * - M2
     - A drawn cell whose schematic holds the kit's well diodes fails LVS, since the layout has no
       device for them.
     - high
     - ``circuits/rf_block.spice`` holds no diode, and every p-well and deep n-well of the cores is one
       of its ports. ``clasp_rf`` places ``core_wells`` on them one level up. In the block's own run
       Magic's capacitors count each junction once.
     - LVS of ``rf_block``. One tt run with each choice: Magic's capacitors 1.481 deg, the kit's
       diodes 0.427 deg (``doc/rf_block.rst``, Well junctions).
   * - M3
     - Supply straps over the whole macro would short the cores' metal4 plate buses and add about
       17 fF a crossing inside a core.
     - high
     - The straps are metal3 in the control band below the cores, and none crosses a core. The cores
       join vdd and vss at their control edge, and only the metal5 pin stubs lie between the coil pins
       and the cores. In ``clasp_macro`` the straps reach the sequencer's own metal5 supply stripes
       through two metal4 risers in the gap between the two cells.
     - DRC and LVS of ``rf_block`` and ``clasp_macro``. The ``rf_wiring`` row of
       ``signoff/clasp_macro.toml`` prints the capacitance that the macro's wiring adds to each RF node
       outside the cores, from its flat extraction (0.21 to 0.23 fF against 20 fF, ``doc/macro.rst``).
   * - M4
     - The routed, extracted sequencer adds 10 to 25 % to ``function``, which was already near 440 s on
       slow runs, because SETTLE_CYCLES = 8 and READY_CYCLES = 6 (500 and 375 ns) were 8 to 9 times
       the slowest settling.
     - high
     - Both intervals are 3 cycles (187.5 ns), over three times the slowest settling to 2 deg from the
       applying edge (53.8 ns, ``wake`` at the ff_hot_rc_high crossing), so each leaves at least twice
       that settling as margin. ``function`` prints the settling of each word change, and the logic
       bench's plant settles in 54 ns.
     - CPU of every long run from the CI log (``doc/cpu_time.rst``). ``settle_margin_min_ns`` of
       ``function`` at every corner and at the crossings (``doc/crossings.rst``), never negative.
   * - M5
     - With equal unit errors e, the RMS error over eight words is sqrt(3) e, so three units at the
       cores' 4 deg give 6.9 deg, and a swap at 1 deg with the cores at 4 deg gives 5.3 deg.
     - medium
     - ``cross180`` alone is held to 1 deg of its 180 deg step, and the eight-word ``sparam`` row of
       ``clasp_beam_shifter3`` closes the budget. The swap's four paths are drawn alike, and the c1
       risers are narrowed under the straight jumpers, which took the drawn step error from 0.38 to
       0.27 deg at tt (``doc/failures/swap_c1_coupling.rst``).
     - ``unit`` of ``signoff/cross180.toml`` at every corner, with the planted fault
       ``cross_gate_on_straight_net``. ``sparam`` of ``signoff/clasp_beam_shifter3.toml`` at every
       corner.
   * - M6
     - With vdd at 0 V all four swap paths are off and alike, so the 3-bit variant blocks the signal
       where the 2-bit macro passes it, and while b180 toggles both stacks conduct near the drivers'
       crossover and the amplitude dips.
     - low
     - The datasheet states both. ``function`` of the 3-bit variant reads each phase only while
       ``ready`` is high, and ``ready`` is low through every toggle.
     - ``make unpowered``, one ``sparam`` run of the variant at tt with vdd at 0 V (recorded in the
       datasheet). ``function`` of ``signoff/clasp_beam_shifter3.toml``, whose amplitude through
       each toggle ``make plots`` prints from the tt run.
   * - M7
     - The whole-circuit transients simulate a Yosys netlist converted by a script of the project's
       own, and the bias drivers are netlists, so every whole-circuit row is met on the schematic.
     - medium
     - ``bias_driver`` is drawn by the cores' script, has its own configuration, and the models
       configuration gives it its layout. The sequencer's layout there is the flow's routed GDS, with
       its pins copied onto metal by ``flow/pin_shapes.py``, and its schematic the flow's own netlist,
       so ``wake`` and ``function`` simulate the routed sequencer as extracted. The separate synthesis
       and its converter are retired.
     - LVS of ``bias_driver`` and its ``output_edge`` row at every corner. LVS and extraction of the
       sequencer in every ``wake`` and ``function`` run of ``signoff/clasp_beam_shifter.toml``.
   * - M8
     - The transients' Gear step of 20 ps damps the signal and shifts the relative phases, so
       ``function``'s 0.88 deg at ss_cold was mostly time step.
     - medium
     - Each long deck sets its step once (``tran_step``). ``make convergence`` runs ``wake``,
       ``function`` and ``compression`` at ss_cold at their step and at a quarter of it, outside CI.
       ``compression`` moved to 10 ps. ``wake`` and ``function`` keep 20 ps, whose error is a tenth of
       the row's margin or less, because 10 ps would not fit the CPU budget.
     - ``make convergence`` (``doc/transient_accuracy.rst``). The datasheet gives the error beside
       every transient figure.

Review of the hand-over plan
----------------------------

The plan for the full-circle hard macro and the data that a chip team needs to place either macro was
reviewed in the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M9
     - A 3-bit variant that repeats every long deck at full length takes the long decks of both
       variants to 60 to 80 CPU-minutes against 60, and its function deck near 480 s.
     - high
     - No 3-bit deck repeats a 2-bit deck at full length. The eight-word ``function`` holds each word
       READY_CYCLES + 1 cycles and gives wake-up from its first word, supply current comes from a short
       deck with no tone, ``compression`` runs word 000 with the swap straight and crossed, and the
       switch voltages are read inside the compression decks. ``wake`` of the 2-bit macro takes its
       supply current over 4 held cycles, which ends the deck at 1.02 us instead of 1.77 us.
     - CPU of every long run of both variants from the CI log (``doc/cpu_time.rst``). The eight-word
       ``function`` and the simulation total stand in ``signoff/pending`` with their attempts.
   * - M10
     - A maximum-input row that judges every terminal voltage against the kit's 1.95 V fails at
       ff_hot with no RF, since an on gate sits at vdd (1.98 V) over a channel at 0 V.
     - medium
     - The drain-source voltage of every switch device, the gate voltages of the off devices, and the reverse and forward
       p-well junction voltages are judged against the kit's range. The on gate is recorded and the
       datasheet states the 30 mV. Judging them found the mid node of every two-device stack without a
       DC path, so RF pumped it until its p-well junctions conducted at nearly any input. Each such
       node now has a 20 kohm bleed to vss, as the other RF nodes have
       (``doc/failures/floating_shunt_mid_node.rst``).
     - ``compression`` of both variants prints the judged voltages at every step and holds the stated
       maximum input for 200 ns. The rows ``switch_voltage_max_input`` and
       ``switch_forward_max_input`` of each variant at every corner. ``make hot-switching`` outside CI.
   * - M11
     - Horizontal supply straps run parallel to the chip grid's metal5, and one metal5 obstruction box
       covers the macro, so most placements leave a supply net unreached while the LEF check passes.
     - medium
     - vdd and vss are vertical metal4 stripes, 1.6 um wide and alternating every 20 um, across a band
       of the control edge 33 um tall that holds no metal5 of the macro. The LEF obstructs metal5
       region by region and metal4 everywhere but the stripes (``doc/macro.rst``).
     - ``make supply-reach`` in CI: each macro under the stock sky130hd grid at ten heights, with at
       least one via to vdd and one to vss at each (``doc/supply_reach.rst``). The LEF check of
       ``signoff/clasp_macro.toml`` and ``signoff/clasp_macro3.toml``.

Review of the full-circle macro and of the plan for a high-input mode
---------------------------------------------------------------------

Both macros were reviewed again once the full-circle macro and the hand-over data were in, and the
plan for a high-input mode, whose body-bias pump lets the switches carry more input, was reviewed as
the earlier plans were. The high-input mode is not built yet, so M13 to M17 have no test or run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M12
     - The compression decks read the switch voltages with device bypass on, which leaves the nodes
       behind large resistors tens of mV off. The stated maximum input understated the part by about
       1 dB, and its 2 mV of margin was the error's.
     - medium
     - ``compression`` reads the judged voltages from a transient without bypass to the end of the step
       at the stated maximum, and P1dB from a second one with bypass; ``hot_switching`` runs without
       bypass. The stated maximum input is restated from +4 to +5 dBm
       (``doc/failures/bypass_switch_voltages.rst``).
     - The rows ``switch_voltage_max_input`` and ``switch_forward_max_input`` of each variant at every
       corner in CI. A recorded run of the forward voltage with bypass on and off at 10 and 2.5 ps at
       ss_cold (with bypass at 2.5 ps the held step still drifted and gave no figure), and of both
       decks at +4 dBm with and without bypass (``doc/transient_accuracy.rst``).
       ``make convergence`` prints the forward voltage at both steps.
   * - M13
     - The high-input mode's transient decks can't fit the CPU budget.
     - high
     - In the plan: the tone starts once the body has settled; CI runs the mode's compression and its
       2-bit function at ss_cold, and the rest is a make target.
     - None yet: the mode is not built.
   * - M14
     - ready can rise before the mode's rating holds, when high_input is high at power-up or a word
       change follows its rise.
     - medium
     - In the plan: a long interval starts on en released with high_input high and on every rise of
       high_input, and no word change shortens it.
     - None yet: the mode is not built.
   * - M15
     - With the driver's body stage replaced by a bleed, a word change's depletion charge lifts every
       p-well for microseconds in the standard mode.
     - medium
     - In the plan: a stiff hold nfet from the body line to vss in the standard mode.
     - None yet: the mode is not built.
   * - M16
     - The .sp benches see the pump stopped, so the mode's band figures would need an ideal source on
       the body line.
     - medium
     - In the plan: the mode's figures come from transients with the pump running.
     - None yet: the mode is not built.
   * - M17
     - A pump's own corner spread does not fit fixed level and current targets.
     - low
     - In the plan: the level window is set by the judged rows, and the targets come from the pump
       bench's corner spread.
     - None yet: the mode is not built.
