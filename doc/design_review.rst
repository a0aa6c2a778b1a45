Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below is a failing case worked through the plan, with the change it caused and the test or run
that covers it now. A case marked "not run yet" belongs to a part that is not built, and that part
stands in ``signoff/pending``.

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
     - ``sparam`` at tt, ss_cold and ff_hot on the schematic in CI. Extracted cores and the crossing
       runs with the opposite passive corner: not run yet.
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
     - Not run yet: no fault is planted, and CI wall time with faults is not recorded.
   * - R4
     - The supply current window after ready can hold a word step, and gate charge still flowing after
       ready adds current.
     - medium
     - ``wake`` takes 16 clock cycles with the word held, starting 300 ns (over five gate time constants)
       after the last change of b45 or b90.
     - ``wake`` prints ``last_switch_us`` and ``idd_window_us`` beside ``idd_ua``.
   * - R5
     - A word change after ready leaves ready high for about 0.35 us while the phase moves.
     - medium
     - ready falls on the edge that applies a change and rises READY_CYCLES later.
     - ``tests/sequencer_smoke.sv`` cases "word change drops ready on the applying edge" and "second
       change while ready is low restarts the count". ``function`` prints ``settle_margin_min_ns``, the
       least time by which the phase settled before ready. The self-checking logic bench: not run yet.
   * - R6
     - The wake-up figure can be fooled: switches that never move read 0, a lost hold shortens it, and a
       short final window hides a slow tail.
     - medium
     - No figure unless the final phase is 135 +/- 5 deg from the reference, and the reference held
       through the synchroniser and SETTLE_CYCLES. The final phase is taken in the last 20 ns, more than
       1 us after the switches moved.
     - ``scripts/wake_post.tcl`` and its refusal cases in ``tests/wake_post.test``. The planted logic
       fault that drops the hold: not run yet.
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
     - The logic bench case that starts with en high: not run yet.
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
       extracted runs carry the same junctions. Their areas are estimates until the cores are drawn.
     - ``sparam`` on the schematic in CI. Extracted runs with layout areas: not run yet.
   * - S2
     - ready can be high for a word that is not applied yet: a host that samples ready on the edge after
       a change still sees the old high value, and a change made before the first ready could be
       applied late.
     - medium
     - After the first load every change is applied on the next edge and restarts READY_CYCLES, even
       while ready is low. ready is valid from the second clock edge after a change, as the datasheet
       states.
     - ``tests/sequencer_smoke.sv`` case "second change while ready is low restarts the count".
