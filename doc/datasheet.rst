clasp-beam-shifter datasheet
============================

clasp-beam-shifter is a differential 2-bit phase shifter for 2.40 to 2.48 GHz on SKY130. It is placed
between a 100 ohm differential antenna port and the radio, and gives a relative phase of 0, 45, 90 or 135
degrees (lead) with a word of two bits. The RF path is passive, so it draws no bias current, and the
macro draws about 0.9 uA at 1.8 V and 25 C with its 16 MHz clock running.

Operation
---------

Keep ``en`` low while vdd ramps, because ``en`` is the only reset of the sequencer. While ``en`` is low
the macro holds the reference state (word 00) and ``ready`` is low.

When ``en`` rises, the enable is synchronised over two clock edges and the reference state is held for a
further 8 cycles (SETTLE_CYCLES). On the eleventh rising clock edge after ``en`` rises, ``word`` is
applied, and ``ready`` rises 6 cycles later (READY_CYCLES). After that, every change of ``word`` is
applied on the next rising clock edge, ``ready`` falls on that edge, and ``ready`` rises again 6 cycles
after the last applied change. Sample ``ready`` from the second clock edge after a change of ``word``,
since on the first edge it still shows the state before the change.

``word`` must meet the setup and hold times of the kit's standard cells at ``clk``. The benches change it
half a clock period after a rising edge.

Ports
-----

=================== ========= =====================================================================
Port                Direction Description
=================== ========= =====================================================================
rf_in_p, rf_in_n    inout     RF input, 100 ohm differential, DC level 0 V
rf_out_p, rf_out_n  inout     RF output, 100 ohm differential, DC level 0 V
en                  input     Enable, asynchronous. Low holds the reference state
clk                 input     16 MHz clock
word_0, word_1      input     Phase word, synchronous to clk. word_0 adds 45 deg, word_1 adds 90 deg
ready               output    High once the word is applied and the phase has settled
vdd, vss            supply    1.62 to 1.98 V. vss is also the RF ground
=================== ========= =====================================================================

Operating conditions
--------------------

=================== ====================
Supply              1.62 to 1.98 V
Temperature         -20 to 85 C
Clock               16 MHz
Source and load     100 ohm differential
=================== ====================

Characteristics
---------------

From ``bash .ci/run`` on a clean clone, 2026-12-23 (``signoff run signoff/clasp_beam_shifter.toml``),
on the extracted cores, with the bias drivers and the sequencer's standard cells as netlists. Corners:
tt (1.80 V, 25 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
85 C, resistors and capacitors low). Band figures are the worst over 2.40 to 2.48 GHz and the four words.

=========================================== ========= ========= ========= =================
Figure                                      tt        ss_cold   ff_hot    Limit
=========================================== ========= ========= ========= =================
Insertion loss (dB)                         1.47      1.77      1.57      at most 5.0
RMS phase error, band (deg)                 0.31      0.63      1.13      at most 5.0
Return loss, both ports (dB)                22.0      16.9      17.0      at least 10
Input P1dB, worst word (dBm)                15.0      14.6      15.3      at least 3
Wake-up to 2 deg (us)                       0.72      0.71      0.72      at most 1.5
Supply current, clocked (uA)                0.90                          at most 10 at tt
RMS phase error, whole circuit (deg)        0.27      0.88      0.21      at most 5.0
=========================================== ========= ========= ========= =================

The mismatch run (10 fixed-seed samples at tt) gives amplitude imbalance between the differential halves
of 0.0022 to 0.0047 dB and phase imbalance of 0.010 to 0.032 deg, over the four words at 2.44 GHz. The
fingers of each switch share one mismatch draw, scaled to the whole switch.

The same run at the crossings of the supply, temperature and passive ranges is in
``doc/crossings.rst``. Every row holds there too.

IIP3 from the model is not available yet.

Drawn cores
-----------

Each core holds both lines of one unit: the series switches (12 fingers of 40 um), the shunt stack
(two devices of 6 fingers of 40 um), the MIM capacitors and the res_high_po feeds. Each switch sits in
its own p-well inside its line's deep n-well, and the two lines are mirror images about the centre line.
The RF ports are on metal5 at the top edge, which faces the coils, and the controls, supplies and well
ports are at the bottom edge. Both cores pass DRC and LVS (``signoff run signoff/hplp45.toml`` and
``signoff/hplp90.toml``, same run).

========================================== ============ ============
Figure                                     hplp45       hplp90
========================================== ============ ============
Area (um2)                                 16,352       12,448
Phase step error alone, tt (deg)           0.34         0.21
Phase step error alone, worst corner (deg) 1.31 ff_hot  1.31 ss_cold
========================================== ============ ============

The phase step error is the worst difference over the band between the unit's HP-to-LP step and 45 or
90 deg, with its own coils between 100 ohm ports. It must stay within 4 deg.

.. image:: plots/hplp45_layout.png

.. image:: plots/hplp90_layout.png
