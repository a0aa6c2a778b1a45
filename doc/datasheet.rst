clasp-beam-shifter datasheet
============================

clasp-beam-shifter is a differential 2-bit phase shifter for 2.40 to 2.48 GHz on SKY130. It is placed
between a 100 ohm differential antenna port and the radio, and gives a relative phase of 0, 45, 90 or 135
degrees (lead) with a word of two bits. The RF path is two cascaded switched high-pass/low-pass
T-networks (hplp45 and hplp90) with lumped coils outside the drawn cores. It is passive, so it draws no
bias current, and the macro draws about 2.5 uA at 1.8 V and 25 C with its 16 MHz clock running. The hard
macro (``clasp_macro``) holds both cores, their bias drivers and the sequencer, and the coils are placed
outside it on its coil pins.

Operation
---------

Keep ``en`` low while vdd ramps, because ``en`` is the only reset of the sequencer. While ``en`` is low
the macro holds the reference state (word 00) and ``ready`` is low.

When ``en`` rises, the enable is synchronised over two clock edges and the reference state is held for a
further 3 cycles (SETTLE_CYCLES). On the sixth rising clock edge after ``en`` rises, ``word`` is
applied, and ``ready`` rises 3 cycles later (READY_CYCLES), 9 edges after ``en``. The phase is within
2 deg of its final value 0.40 to 0.41 us after ``en`` rises at the sign-off corners. After that, every change of ``word`` is
applied on the next rising clock edge, ``ready`` falls on that edge, and ``ready`` rises again 3 cycles
(187.5 ns) after the last applied change, so ``ready`` returns at most 250 ns after a change of
``word``. Sample ``ready`` from the second clock edge after a change of ``word``, since on the first
edge it still shows the state before the change.

The phase settles within 2 deg in at most 44 ns after the applying edge at the sign-off corners (the
135 deg step of ``wake`` at ff_hot) and in at most 54 ns at the crossings of the supply, temperature and
passive ranges (ff_hot_rc_high). ``ready`` therefore rises at least 146 ns after the phase has settled at
the corners and at least 135 ns at the crossings (``function``, ``settle_margin_min_ns``). Both counted
intervals are at least three times the slowest settling.

If ``en`` is high while vdd ramps, the registers start at random. The word can then be applied without
the reference hold, ``ready`` can show a word that is not applied, or ``ready`` can stay low until the
word changes. Taking ``en`` low recovers from every such state.

``word`` is timed against ``clk`` with 12.5 ns of input delay, and ``ready`` with 12.5 ns of output
delay, at the slow and fast corners of the standard cells. The benches change ``word`` half a clock
period after a rising edge.

Ports
-----

With the coils in place on the macro's coil pins (Hard macro, below), the shifter has these ports.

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

From ``bash .ci/run`` on a clean clone of main, 2026-12-24 (``signoff run
signoff/clasp_beam_shifter.toml``, SIGNOFF PASS). Corners: tt (1.80 V, 25 C), ss_cold (ss, 1.62 V,
-20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Band
figures are the worst over 2.40 to 2.48 GHz and the four words. "Extracted" means every cell as
extracted from its layout: both switch cores, both bias drivers and, in ``wake`` and ``function``, the
sequencer as routed by the stock flow, with its wiring capacitance placed to ground, and with the coils
and the kit's well diodes at the level above. In ngspice every bench that places those diodes sets the
series resistance of the kit's p-well to deep n-well diode model to zero (``altermod``, before each
analysis), because roundoff across its few pico-ohms upsets the operating point and stops transients.
The figures are taken with that setting, and a deck that places the top level should use it too.
"Model" means the Verilog-A model fitted to the extracted cores at that corner.

=========================================== ========= ========= ========= ================ =============
Figure                                      tt        ss_cold   ff_hot    Limit            From
=========================================== ========= ========= ========= ================ =============
Insertion loss (dB)                         1.48      1.77      1.60      at most 5.0      extracted
RMS phase error, band (deg)                 0.34      0.62      1.12      at most 5.0      extracted
Return loss, both ports (dB)                21.9      16.8      17.0      at least 10      extracted
Input P1dB, worst word (dBm)                15.2      14.9      15.5      at least 3       extracted
IIP3, worst word (dBm)                      22.4      21.7      23.0      at least 10      model
Wake-up to 2 deg (us)                       0.40      0.40      0.41      at most 1.5      extracted
Supply current, clocked (uA)                2.42                          at most 10 at tt extracted
RMS phase error, whole circuit (deg)        0.46      0.73      0.21      at most 5.0      extracted
Model against transistors, phase (deg)      0.05      0.05      0.04      at most 2        model
=========================================== ========= ========= ========= ================ =============

IIP3 is extrapolated from two tones 1 MHz apart at 2.44 GHz, at 0 dBm and at +10 dBm a tone, and the
lower figure is given. Word 00 is the worst at every corner.

The transient rows carry a numerical error from their integration step. Each bench was run at ss_cold at
its step and at a quarter of it (``make convergence``, 2026-12-23), and the difference is the error of
the figure above. That run came before the mid-node bleeds, the shorter ``wake`` and the held step of
``compression``, and it was not run again on them:

====================================== ======= ============================ ==========================
Figure                                 Step    Error at ss_cold             Sign
====================================== ======= ============================ ==========================
Input P1dB, worst word                 10 ps   0.24 dB                      reads low (device bypass)
Wake-up to 2 deg                       20 ps   0.4 ns                       reads short
Supply current, clocked                20 ps   0.15 uA                      reads high
RMS phase error, whole circuit         20 ps   0.35 deg                     reads high
Supply current of the macro (tt)       1 ns    0.05 uA                      reads low
Bias driver output edge                100 ps  0.3 ps                       reads short
====================================== ======= ============================ ==========================

At 20 ps the whole-circuit phase error at ss_cold is close to twice its converged value (0.46 deg at
5 ps). The P1dB error comes from ngspice's device bypass rather than from the step itself
(``doc/transient_accuracy.rst``). The switch voltages at the maximum RF input are read without bypass;
at ss_cold and +5 dBm the largest forward voltage read 0.2900 V at 10 ps and 0.2857 V at 2.5 ps (runs
of 2026-12-24 on the present deck), so that row reads about 4 mV high.

The mismatch run (10 fixed-seed samples at tt) gives amplitude imbalance between the differential halves
of 0.0025 to 0.0041 dB and phase imbalance of 0.008 to 0.024 deg, over the four words at 2.44 GHz. The
fingers of each switch share one mismatch draw, scaled to the whole switch. The same RF benches at the
crossings of the supply, temperature and passive ranges are in ``doc/crossings.rst``, and every row
holds there too.

The supply current is mostly the routed sequencer's clock tree charging its extracted wiring, since the
RF path draws only leakage. ``wake`` takes it as the mean over 4 clock cycles with the word held, from
300 ns after the last bit change, and over 16 cycles the same deck read 0.005 uA more. Before the
sequencer was simulated as routed and extracted, its synthesised netlist without wiring drew 0.90 uA at
tt. The phase of each word in ``function`` is read while
``ready`` is high, 187.5 ns after the applying edge, when the phase has settled to within about 0.2 deg
of its final value.

.. image:: plots/phase_and_loss.png

.. image:: plots/return_loss.png

.. image:: plots/compression.png

.. image:: plots/wake_phase.png

Behavioural model
-----------------

``model/hplp_unit.va`` is one unit as its T-network equations, for both lines: the series coils and the
centre-tapped shunt coil with their Q of 15 taken at 2.44 GHz, two series arms (Cs across the series
switch), one shunt arm (Cp across the shunt stack) and the capacitance of the x, T and y nodes. Each
switch conducts as its fitted on resistance times an on fraction of its gate voltage. The gates follow
the control input (``ctrl``, 0 V or vdd, as b45 or b90) through first-order lags of tau_s and tau_p, so
a word change or a wake-up moves the phase as the transistors do. An off switch carries an odd
current that turns on past an onset voltage and then conducts like a resistor, which sets compression
and intermodulation. The model is continuous-time, and OpenVAF compiles it (``make model``).

The ``model`` bench fits it at each corner to block runs of the extracted cores with their own coils
and well junctions: S-parameters of each unit in both states over the band (the network), a power sweep
of each unit at 2.44 GHz from 0 to +22 dBm, each step holding its gain within 0.01 dB across
its window (the turn-on current), a DC sweep of a series switch's gate
(the on fraction) and a control step (the gate time constants). It writes the cards as
``hplp_units.spice`` in its run folder. The fitted values from the same CI run are:

========= ====== ========== ========== ========== ========== ========== ==========
Parameter Unit   hplp45 tt  45 ss_cold 45 ff_hot  hplp90 tt  90 ss_cold 90 ff_hot
========= ====== ========== ========== ========== ========== ========== ==========
cs        pF     3.09       3.44       2.76       1.51       1.66       1.36
cp        pF     0.234      0.258      0.212      0.445      0.495      0.398
cx        fF     41.6       39.5       41.6       30.3       30.2       29.3
ct        fF     90.2       110        73.9       87.4       102        73.7
cy        fF     33.0       36.5       28.8       31.5       34.0       28.3
ron_s     ohm    1.56       1.63       1.75       1.56       1.63       1.75
ron_p     ohm    10.9       10.9       12.0       7.43       7.69       8.28
von_p     V      2.44       2.52       2.35       2.84       2.86       2.78
vsm_p     mV     170        178        173        251        240        262
tau_s     ns     34.7       36.9       32.4       34.7       36.9       32.4
tau_p     ns     18.2       19.9       16.9       18.2       19.9       16.9
vth       V      0.551      0.669      0.398      0.551      0.669      0.398
========= ====== ========== ========== ========== ========== ========== ==========

The series switches barely compress in the HP state within the sweep, so their turn-on values (gon_s,
von_s, vsm_s) are loosely set by the fit and differ between corners. They do not set IIP3, which comes
from the off shunt stack in the LP state.

Against the transistors, in the same run:

- The insertion phase of the two model units in cascade lies within 0.05 deg of the whole RF path on the
  extracted cores, over the band and the four words, at every corner.
- The S-parameters of each unit are fitted to within 0.04 deg, and its compression steps to at most
  0.10 dB rms. The model's P1dB of word 00 at tt is +15.1 dBm (``make records``), against +15.2 dBm
  from ``compression`` at its 10 ps step.
- After a control step, the model settles within 2 deg in 40 and 22 ns (hplp45, up and down) at tt,
  against 35 and 20 ns for the transistors. The model is never faster, and it is slower by up to
  5 ns at tt and ss_cold and up to 12 ns at ff_hot.
- Two-tone IIP3 of word 00 at tt from ``make records``: at +10 dBm a tone the model gives 22.4 dBm and
  the transistors 22.6 dBm. At 0 dBm a tone the model gives 35.9 dBm and the transistors 32.2 dBm.
  Below about -65 dBc the transistor IM3 meets the transient's error floor. In two separate runs at
  -10 dBm a tone (tones 0.5 MHz either side of 2.44 GHz), the default tolerances read 24.0 dBm and a
  reltol of 1e-5 read 33.1 dBm, so the low-power transistor points bound IIP3 from below only.

.. image:: plots/model_phase.png

The records that CI can't afford come from the model: compression and AM-PM over input power, and IIP3
over tone power, for the four words at tt (``make records``, 2026-12-23, from the tt model cards of the
bench run it starts). IM3 rises faster than 3 dB per dB, so IIP3 falls as the tones rise, from +38 dBm
at -10 dBm a tone to +22 dBm at +10 dBm for word 00. That run came before the mid-node bleeds, which left
the sign-off IIP3 of the model at tt at +22.4 dBm, and it was not run again.

.. image:: plots/model_linearity.png

Sequencer
---------

The sequencer RTL (``rtl/sequencer.sv``) holds one counter for any word width, with a wrapper for each
variant: ``sequencer`` (word_0 and word_1 to b45 and b90) for the 2-bit macro and ``sequencer3`` (with
word_2 to b180) for clasp_beam_shifter3. Each is placed and routed on sky130hd by the stock OpenROAD flow
with the same settings (``make flow`` into ``build/flow/``, ``make flow3`` into ``build/flow3/``), timed
at its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate and
0.1 ns of hold margin. OpenSTA times the latch and AND gate of the counter's clock gate as a clock gate.
With the counted intervals of 3 cycles, the flow gives:

==================================== ============ ============
Figure                               sequencer    sequencer3
==================================== ============ ============
Routing and design rule violations   0            0
Worst setup slack (ns)               5.12         5.12
Worst hold slack (ns)                0.11         0.13
Cells and transistors, taps left out 43 and 456   44 and 546
==================================== ============ ============

The setup figure is the 5 ns bound set on the asynchronous ``en`` at the fast corner. The clocked
paths have at least 16.72 ns (sequencer) and 16.48 ns (sequencer3) of slack.

The whole-circuit benches simulate the routed layout, not the flow's netlist alone. ``make flow`` also
writes ``build/flow/sequencer.gds``, a copy of the routed GDS with each pin shape drawn on its metal and
the word pins named ``word_0`` and ``word_1``, and signoff extracts it against the routed netlist
(456 transistors, 2 poly resistors of the tie cell and 1,571 capacitors). ``make flow3`` writes
``build/flow3/sequencer3.gds`` and ``build/flow3/sequencer3.spice`` in the same way, whose extraction
matches with 546 transistors and 1,927 capacitors.

The ``logic`` bench runs the RTL at two parameter sets and the routed netlist in Icarus, around a plant
whose phase follows the phase bits 54 ns after each change, the slowest settling measured. On every clock
cycle it checks that ``ready`` is never high while the plant's phase is moving or differs from the
applied word, and that the reference state holds through the synchroniser and SETTLE_CYCLES. It makes
every ordered change of word once with ``ready`` high and once with ``ready`` low. It found no failure
for either sequencer, and the reset test found no unknown output once ``en`` had been low. The 3-bit
sequencer runs with ``--bits 3``::

   tclsh benches/logic/logic_bench.tcl --bits 3 build/flow3/results/sky130hd/sequencer3/base/6_final.v

Hard macro
----------

``clasp_macro`` is everything but the coils: ``rf_block``, which holds both switch cores and both bias
drivers, and the sequencer as routed by the stock flow. The coils are placed outside it, on its coil
pins. Build the GDS and LEF with::

   make flow
   make macro

which write ``build/layout/clasp_macro.gds`` and ``build/layout/clasp_macro.lef`` (CLASS BLOCK, every
pin on its own net's metal, the rest as obstruction). The macro is 365.9 by 151.8 um.

=============================== ============== =========================================================
Pin                             Layer, edge    Connects to
=============================== ============== =========================================================
x1_p, x1_n                      metal5, top    Ls45, whose other end is rf_in_p, rf_in_n
x2_p, x2_n                      metal5, top    Lmid, hplp45 end
x3_p, x3_n                      metal5, top    Lmid, hplp90 end
x4_p, x4_n                      metal5, top    Ls90, whose other end is rf_out_p, rf_out_n
y45_p, y45_n                    metal5, top    Ends of the centre-tapped shunt coil Lp45, tap on vss
y90_p, y90_n                    metal5, top    Ends of the centre-tapped shunt coil Lp90, tap on vss
en, clk, word_0, word_1         metal2, bottom Sequencer inputs
ready                           metal2, bottom Sequencer output
vdd                             metal4 stripes Supply
vss                             metal4 stripes Ground, also the RF ground
=============================== ============== =========================================================

Each coil is the specification's lumped model with a Q of 15, and its value is that of ``rf_coils`` in
``circuits/clasp_beam_shifter.spice``: Ls45 0.581 nH, Lmid 2.706 nH, Ls90 1.385 nH, and 7.673 nH
(Lp45) and 4.521 nH (Lp90) in each half of a shunt coil. No supply strap crosses a core. The cores
join vdd and vss at their control edge, and the sequencer through its own metal5 supply stripes.

vdd and vss are vertical metal4 stripes, 1.6 um wide and alternating every 20 um, from y = 0.5 to 32.0 um
across the control band. That band (y = 0 to 33.0 um, from the left edge to x = 288.3 um) holds no
metal5 of the macro, and the LEF obstructs metal5 only over the cores, the RF corridor, the block's
wiring and the sequencer. Each horizontal metal5 strap of the stock sky130hd grid (1.6 um on a 27.2 um
pitch, VDD and VSS 13.6 um apart) that crosses the band meets every stripe of its net, and the band is
taller than one pitch and one strap (28.8 um), so your grid reaches both nets at any vertical offset of
the macro. Metal4 is obstructed everywhere but on the stripes.

Each drawn level has its own configuration, with DRC zero and an LVS match, in the same CI run:

=============================================== ========== ========= ========= ========= ===================
Figure                                          Limit      tt        ss_cold   ff_hot    From
=============================================== ========== ========= ========= ========= ===================
RMS phase error of rf_block, band (deg)         at most 5  1.51      1.69      0.59      extracted rf_block
Supply current of the macro, no RF tone (uA)    at most 10 2.45                          extracted macro
RF wiring outside the cores, worst node (fF)    at most 20 0.23                          extracted macro
Area of rf_block (um2)                          reported   41,963
Area of the macro (um2)                         reported   55,537
=============================================== ========== ========= ========= ========= ===================

The ``rf_block`` row puts the coils and 100 ohm ports on the block's flat extraction, with b45 and b90
driven through 50 ohm. In that extraction Magic gives each well junction as a linear capacitor at zero
bias, where the whole-circuit rows use the kit's well diodes with their reverse bias and corners. Run
with the kit's diodes instead, the block reads 0.43 deg at tt (``doc/rf_block.rst``). The macro's supply
current is the mean over 16 clock cycles at 16 MHz with word 11 held, from 300 ns after b45 and b90
rose, and most of it is the routed clock tree. The macro's wiring adds 0.21 to 0.23 fF to each RF node,
the same on both pins of a pair (``doc/macro.rst``). ``make supply-reach`` placed the macro's LEF under
the stock sky130hd grid at ten heights across one metal5 pitch and found 7 vias to vdd and 7 to vss at
each, one on every stripe (``doc/supply_reach.rst``).

.. image:: plots/clasp_macro_layout.png

Full-circle variant
-------------------

``clasp_beam_shifter3`` adds a 180 deg unit to the 2-bit path, so that the relative phase covers the
whole circle in 45 deg steps: 45 x word_0 + 90 x word_1 + 180 x word_2 degrees, as a lead, with word 000
as the reference. The unit is a polarity swap (``cross180``) and not a third HP/LP network. In the
straight state (word_2 low) rf_in_p reaches rf_out_p; in the cross state the two lines are exchanged,
which inverts the differential signal at every frequency. The swap sits between the two halves of the
middle coil, so each half absorbs the swap's node capacitance, and it is driven by a third bias driver
from b180. The cores, their drivers and their capacitors are those of the 2-bit macro, and only the coils
differ (``doc/network_sizing.rst``).

Each of the swap's four paths is a stack of two nfet_01v8 of 480 um, each in its own p-well inside one
deep n-well, with gate and body fed through res_high_po. The straight paths take g_lp and the cross paths
g_hp. An off path carries the whole differential voltage, so the stack halves it for each device.

The variant is drawn as a hard macro too, ``clasp_macro3`` (486.6 by 151.8 um,
``build/layout/clasp_macro3.gds`` and ``.lef`` from ``make macro``). Its RF block ``rf_block3`` holds both
cores with the swap between them and three bias drivers, and its pins are those of ``clasp_macro`` with
word_2 and four more coil pins on the top edge, c1_p and c1_n (the far end of Lmid45) and c2_p and c2_n
(the near end of Lmid90). Its 21 supply stripes are placed as in ``clasp_macro``, across a metal5-free
band from y = 0 to 33.0 um and x = 0 to 410.4 um, and ``make supply-reach`` found 11 vias to vdd and 10
to vss at each of its ten heights. Each drawn level has its own configuration, with DRC zero and an LVS
match, in the same CI run (``signoff/rf_block3.toml`` with the planted fault ``exchanged_swap_gates``
caught by LVS, and ``signoff/clasp_macro3.toml`` with its LEF):

=============================================== ========== ========= ========= ========= ======================
Figure                                          Limit      tt        ss_cold   ff_hot    From
=============================================== ========== ========= ========= ========= ======================
RMS phase error of rf_block3, band (deg)        at most 5  1.55      1.57      0.86      extracted rf_block3
Supply current of the macro, no RF tone (uA)    at most 10 2.44                          extracted clasp_macro3
RF wiring outside cores and swap (fF)           at most 20 0.24                          extracted clasp_macro3
Area of rf_block3 (um2)                         reported   59,770
Area of the macro (um2)                         reported   73,849
=============================================== ========== ========= ========= ========= ======================

The ``rf_block3`` row puts the ten coils and 100 ohm ports on the block's flat extraction with b45, b90
and b180 driven through 50 ohm, and its design target is 2 deg. The supply current is taken as in
``clasp_macro`` with word 111 held.

.. image:: plots/clasp_macro3_layout.png

The sequencer of the variant (``sequencer3``) holds the same counted intervals and rules as the 2-bit
one, with word_2 applied to b180 on the same edge as the other bits. ``ready`` is low through every
word change, and so through every toggle of the swap.

=================== ========= =====================================================================
Port                Direction Description
=================== ========= =====================================================================
rf_in_p, rf_in_n    inout     RF input, 100 ohm differential, DC level 0 V
rf_out_p, rf_out_n  inout     RF output, 100 ohm differential, DC level 0 V
en                  input     Enable, asynchronous. Low holds the reference state (word 000)
clk                 input     16 MHz clock
word_0 to word_2    input     Phase word, synchronous to clk. word_2 adds 180 deg
ready               output    High once the word is applied and the phase has settled
vdd, vss            supply    1.62 to 1.98 V. vss is also the RF ground
=================== ========= =====================================================================

The coils, in ``rf_coils3`` of ``circuits/clasp_beam_shifter3.spice``, are Ls45 0.661 nH, Lmid45
2.016 nH from hplp45 to the swap, Lmid90 2.907 nH from the swap to hplp90, Ls90 1.652 nH, and 7.146 nH
(Lp45) and 4.599 nH (Lp90) in each half of a shunt coil, each with a Q of 15.

From the same clean-clone run (``signoff run signoff/clasp_beam_shifter3.toml``, SIGNOFF PASS). Band
figures are the worst over 2.40 to 2.48 GHz and the eight words. The limits are those of the 2-bit rows,
which are the specification's, held over eight words. "Extracted" means both cores, the swap, the three
bias drivers and, in ``function`` and ``supply``, the routed 3-bit sequencer, each as extracted from its
layout, with the coils and the kit's well diodes at the level above. In ngspice every bench that places
those diodes sets the series resistance of the kit's p-well to deep n-well diode model to zero
(``altermod``, before each analysis), because roundoff across its few pico-ohms upsets the operating
point and stops transients. The figures are taken with that setting, and a deck that places the top
level should use it too.

=========================================== ========= ========= ========= ================ =============
Figure                                      tt        ss_cold   ff_hot    Limit            From
=========================================== ========= ========= ========= ================ =============
Insertion loss (dB)                         1.96      2.32      2.11      at most 5.0      extracted
RMS phase error, eight words, band (deg)    0.33      0.73      1.26      at most 5.0      extracted
Return loss, both ports (dB)                21.3      17.5      17.0      at least 10      extracted
Input P1dB, worst word (dBm)                14.3      14.6      13.4      at least 3       extracted
IIP3, worst word (dBm)                      21.1      21.2      20.9      at least 10      model
Wake-up to 2 deg (us)                       0.40      0.40      0.41      at most 1.5      extracted
Supply current, clocked, word 111 (uA)      2.23                          at most 10 at tt extracted
RMS phase error, whole circuit (deg)        0.47      0.87      0.44      at most 5.0      extracted
Model against transistors, phase (deg)      0.12      0.11      0.20      at most 2        model
Swap step error alone (deg)                 0.34      0.34      0.35      at most 1        extracted swap
=========================================== ========= ========= ========= ================ =============

Compression runs word 000, whose shunt stacks are off, with the swap straight and crossed, and word 000
is the worse of the two at every corner. IIP3 takes two tones at +10 dBm a tone on each of the eight
words. Wake-up is read from the first word of the eight-word ``function`` run, word 011, which steps the
phase by 135 deg, and the final phase is taken while ``ready`` is high, more than 180 ns after the bits
moved. The supply current comes from a short run with no RF tone (``benches/supply3.sp``), over 16 clock
cycles from 300 ns after the last bit change. The whole-circuit figures use the sequencer with its wiring
capacitance placed to ground (``doc/failures/sequencer_coupling_cpu.rst``). The transient decks of the
variant share the bodies of the 2-bit decks. They keep the same steps (20 ps, 10 ps and 1 ns). A 25 ps step was
tried on the eight-word ``function`` to save CPU, and it read the RMS phase error up to 0.30 deg higher
and the slowest settling 156 ns at ff_hot against 41 ns, so it was not kept. ``make convergence`` was
not run on the variant's decks, so their error against a converged step is not measured, and the 2-bit
errors above are the nearest guide. The mismatch run gives
amplitude imbalance of 0.0027 to 0.0047 dB and phase imbalance of 0.012 to 0.039 deg over the eight
words. The swap takes 10,069 um2, with the banks of its mid-node bleeds below its deep n-well.

The swap's own row puts it between its two Lmid halves and 100 ohm differential ports. Its step error
comes from the small differences between the drawn paths, mostly the coupling of each c1 riser to its
own line's c2 pad (``doc/failures/swap_c1_coupling.rst``). With equal errors e in each of three units the
RMS error over eight words is sqrt(3) e, so the swap is held to 1 deg and the eight-word row closes the
budget.

Two states differ from the 2-bit macro, and you must allow for both:

- With vdd at 0 V every path of the swap is off, so the variant blocks the signal, where the 2-bit
  macro passes it with loss. ``make unpowered`` (tt, vdd at 0 V, 2026-12-24) gave 59.1 dB of insertion
  loss in every word and a return loss of 0.41 dB at the input.
- While b180 toggles, both stacks conduct near the crossover of the driver outputs, and the output
  nearly cancels for a few ns. In the tt ``function`` run the cycle amplitude dipped by 53.3, 54.9 and
  53.3 dB in the three changes that moved the swap, and by at most 4.7 dB in the others. ``ready`` was
  low through every dip (``make plots``).

.. image:: plots/phase_and_loss3.png

.. image:: plots/compression3.png

.. image:: plots/function3.png

.. image:: plots/cross180_layout.png

Coils
-----

The coils are yours to draw and model, outside the macro, and the network was sized for the
specification's lumped coils with a Q of 15 at 2.44 GHz. The coil model takes three parameters for a
tolerance run, each at its sized value by default: ``coil_error`` scales every coil, ``coil_q`` sets the
Q, and ``coil_feed`` adds a lossless inductance in series with each coil pin for the wire between the
macro edge and the coil. ``make coil-tolerance`` runs ``sparam`` of both variants on the extracted cores
and swap at tt, ss_cold and ff_hot with each coil alone moved by 10 % (the shunt coils also by 5 %),
every coil moved together, a Q of 10 and of 20, and 0.2 nH on every coil pin. The run of 2026-12-24
on main, with the mid-node bleeds, gave the tables below. "Rows" says whether every row of the specification held at all three
corners, and "Targets" whether every design target of the architecture's budgets held (2-bit: loss
2.0 dB, RMS error 1.5 deg at tt and 3.5 deg at the other corners, return loss 15 dB at tt and 12 dB at
the other corners; 3-bit: 2.6 dB, 2.0 deg and 14 dB at every corner).

Every row of the specification holds in every case, for both variants: each coil alone or all of
them together at plus or minus 10 %, a Q of 10 or 20, and 0.2 nH feeds. The design targets hold when
each coil is within 5 % of its value and all coils together are within 2.5 %, with a Q of at least 15.
The series coils alone can stray by 10 %. The margins are set by the shunt coils and by the common
error, because those move the phase steps of both units at once. A Q of 10 keeps every row but costs
0.4 to 0.6 dB and misses the loss targets at ss_cold (2.25 dB and 2.92 dB).

2-bit variant: RMS phase error (deg), insertion loss (dB) and return loss (dB) at tt, ss_cold and ff_hot, in that order.

============================ ====== ====== ====== ====== ====== ====== ====== ====== ====== ===== =======
Case                         RMS    IL     RL     RMS    IL     RL     RMS    IL     RL     Rows  Targets
============================ ====== ====== ====== ====== ====== ====== ====== ====== ====== ===== =======
nominal                      0.34   1.48   21.85  0.62   1.77   16.82  1.12   1.60   17.04  yes   yes    
ls45 -10 %                   0.32   1.48   20.97  0.59   1.77   16.52  1.16   1.60   16.61  yes   yes    
ls45 +10 %                   0.37   1.48   22.28  0.64   1.78   17.10  1.08   1.59   16.97  yes   yes    
lmid -10 %                   0.41   1.48   18.95  0.56   1.77   16.33  1.14   1.63   15.28  yes   yes    
lmid +10 %                   0.28   1.50   19.99  0.75   1.80   16.65  1.07   1.59   15.38  yes   yes    
ls90 -10 %                   0.32   1.48   19.91  0.59   1.77   16.07  1.19   1.61   16.91  yes   yes    
ls90 +10 %                   0.37   1.48   21.32  0.65   1.78   17.61  1.04   1.59   16.49  yes   yes    
lp45 -10 %                   0.41   1.45   22.12  0.67   1.73   16.72  1.73   1.61   16.75  yes   yes    
lp45 -5 %                    0.24   1.47   22.18  0.65   1.75   16.80  1.39   1.60   16.89  yes   yes    
lp45 +5 %                    0.39   1.49   20.86  0.57   1.80   16.81  0.92   1.59   16.38  yes   yes    
lp45 +10 %                   0.39   1.51   20.04  0.55   1.83   16.78  0.78   1.60   15.82  yes   yes    
lp90 -10 %                   0.37   1.58   20.75  0.55   1.61   20.32  2.05   1.68   16.06  yes   yes    
lp90 -5 %                    0.37   1.52   21.95  0.53   1.67   18.50  1.51   1.63   16.52  yes   yes    
lp90 +5 %                    0.23   1.51   21.01  1.15   1.91   15.27  0.86   1.57   16.52  yes   yes    
lp90 +10 %                   0.30   1.59   19.38  1.93   2.08   13.82  0.73   1.55   15.75  yes   no     
every coil -10 %             0.84   1.54   21.04  0.51   1.55   18.50  2.78   1.73   17.29  yes   yes    
every coil -5 %              0.26   1.50   21.46  0.50   1.63   17.74  1.85   1.66   17.16  yes   yes    
every coil -2.5 %            0.33   1.49   21.65  0.49   1.70   17.30  1.46   1.63   17.09  yes   yes    
every coil +2.5 %            0.32   1.50   22.07  0.89   1.85   16.31  0.82   1.57   16.81  yes   yes    
every coil +5 %              0.30   1.55   22.31  1.30   1.95   15.76  0.57   1.55   16.60  yes   yes    
every coil +10 %             0.40   1.66   21.61  2.42   2.16   14.57  0.22   1.53   16.26  yes   no     
Q of 10                      0.75   1.84   21.55  0.85   2.25   17.47  0.75   1.99   16.87  yes   no     
Q of 20                      0.19   1.30   21.84  0.77   1.53   16.53  1.28   1.40   17.09  yes   yes    
0.2n feed on every pin       0.75   1.51   18.52  1.54   1.89   16.26  0.81   1.48   14.03  yes   yes    
============================ ====== ====== ====== ====== ====== ====== ====== ====== ====== ===== =======

3-bit variant: RMS phase error (deg), insertion loss (dB) and return loss (dB) at tt, ss_cold and ff_hot, in that order.

============================ ====== ====== ====== ====== ====== ====== ====== ====== ====== ===== =======
Case                         RMS    IL     RL     RMS    IL     RL     RMS    IL     RL     Rows  Targets
============================ ====== ====== ====== ====== ====== ====== ====== ====== ====== ===== =======
nominal                      0.33   1.96   21.33  0.73   2.32   17.54  1.26   2.11   16.97  yes   yes    
l3_s45 -10 %                 0.33   1.96   20.37  0.72   2.32   17.57  1.27   2.12   16.38  yes   yes    
l3_s45 +10 %                 0.33   1.97   22.28  0.73   2.32   17.49  1.26   2.11   17.39  yes   yes    
l3_mid45 -10 %               0.29   1.96   19.19  0.68   2.31   18.31  1.40   2.13   15.76  yes   yes    
l3_mid45 +10 %               0.37   1.97   23.22  0.77   2.34   16.64  1.14   2.11   18.25  yes   yes    
l3_mid90 -10 %               0.27   1.98   18.56  0.68   2.34   15.68  1.46   2.15   15.30  yes   yes    
l3_mid90 +10 %               0.39   1.97   19.33  0.81   2.33   18.70  1.06   2.09   16.08  yes   yes    
l3_s90 -10 %                 0.37   1.96   20.11  0.65   2.30   17.16  1.26   2.13   16.34  yes   yes    
l3_s90 +10 %                 0.29   1.97   19.90  0.80   2.34   17.52  1.26   2.11   16.18  yes   yes    
l3_p45 -10 %                 0.79   1.95   22.88  0.74   2.29   17.32  2.04   2.13   18.02  yes   no     
l3_p45 -5 %                  0.46   1.95   22.32  0.72   2.30   17.44  1.61   2.12   17.64  yes   yes    
l3_p45 +5 %                  0.45   1.97   20.31  0.72   2.34   17.62  0.99   2.11   16.39  yes   yes    
l3_p45 +10 %                 0.54   1.99   19.40  0.71   2.37   17.68  0.79   2.11   15.83  yes   yes    
l3_p90 -10 %                 0.38   2.05   19.56  0.61   2.12   21.12  1.99   2.20   16.27  yes   yes    
l3_p90 -5 %                  0.40   2.00   20.41  0.51   2.21   19.68  1.55   2.15   16.67  yes   yes    
l3_p90 +5 %                  0.25   2.02   20.09  1.36   2.46   15.65  1.11   2.09   16.19  yes   yes    
l3_p90 +10 %                 0.42   2.10   19.07  2.26   2.65   13.94  1.05   2.07   15.53  yes   no     
every coil -10 %             1.19   2.04   19.30  0.40   2.07   19.32  3.09   2.26   16.00  yes   no     
every coil -5 %              0.55   1.99   20.17  0.43   2.18   18.67  2.07   2.18   16.40  yes   no     
every coil -2.5 %            0.34   1.98   20.71  0.51   2.24   18.15  1.64   2.15   16.66  yes   yes    
every coil +2.5 %            0.33   2.00   21.95  1.07   2.41   16.86  0.95   2.08   17.04  yes   yes    
every coil +5 %              0.33   2.05   22.41  1.54   2.51   16.13  0.70   2.07   16.98  yes   yes    
every coil +10 %             0.53   2.18   22.22  2.79   2.77   14.52  0.52   2.04   16.94  yes   no     
Q of 10                      0.73   2.44   21.04  0.77   2.92   17.63  0.96   2.62   16.91  yes   no     
Q of 20                      0.26   1.73   21.40  0.90   2.02   17.55  1.40   1.87   16.94  yes   yes    
0.2n feed on every pin       0.42   1.96   19.49  1.92   2.43   15.26  0.71   2.03   17.31  yes   yes    
============================ ====== ====== ====== ====== ====== ====== ====== ====== ====== ===== =======

The coil feeds can't all run without crossing. Each core's shunt coil joins its two outer pins
(y45_p and y45_n, y90_p and y90_n), and the span between them holds that core's series pins (x1 and
x2, x3 and x4), whose coils must leave the macro through it. Route the series coils' feeds over or
under the shunt coil's feeds on another metal, and keep each pair's feeds alike.

The coils take more area than the macro. Estimated footprints, from the modified Wheeler expression
for a square spiral (S. S. Mohan et al., "Simple accurate expressions for planar spiral inductances",
IEEE Journal of Solid-State Circuits, 1999) with a 6 um metal5 trace, a 2 um gap, at most 5 turns and
an inner diameter of at least 0.4 of the outer one (``tolerance/footprint.tcl``), are:

=================== ========== ======= =========================== ==============================
Coil                Value      Count   Outer size, estimate         Area, estimate
=================== ========== ======= =========================== ==============================
Ls45                0.58 nH    2       76 um                        11,700 um2
Lmid                2.71 nH    2       126 um                       31,600 um2
Ls90                1.39 nH    2       101 um                       20,400 um2
Lp45, whole coil    15.35 nH   1       323 um                       104,500 um2
Lp90, whole coil    9.04 nH    1       228 um                       52,200 um2
2-bit coils in all                                                  220,400 um2
Ls45, 3-bit         0.66 nH    2       75 um                        11,300 um2
Lmid45              2.02 nH    2       115 um                       26,300 um2
Lmid90              2.91 nH    2       130 um                       33,900 um2
Ls90, 3-bit         1.65 nH    2       104 um                       21,700 um2
Lp45, 3-bit         14.29 nH   1       308 um                       94,700 um2
Lp90, 3-bit         9.20 nH    1       231 um                       53,300 um2
3-bit coils in all                                                  241,300 um2
=================== ========== ======= =========================== ==============================

A shunt coil's value above is its whole line-to-line inductance, twice that of each half. Each series
coil is counted once a line. These are estimates for floorplanning only, about four times the area of
either macro (see the hard macro sections), and the coil spacing that keeps coupling low comes on top.

Maximum RF input
----------------

Every switch of the cores and of the swap is a stack of two nfet_01v8 whose gates and p-wells are fed
through 40 kohm, so they follow the channel at RF, and the node between the two devices has a 20 kohm
bleed to vss. An off stack therefore splits the voltage across it. The kit documents nfet_01v8 by the
range in which its models are valid (SKY130 device details, "The 1.8 V NMOS FET"): VGS and VDS from 0 to
1.95 V and VBS from +0.3 to -1.95 V. The maximum RF input is judged on these voltages of every switch
device:

- the drain-source voltage of every device, and the gate-source and gate-drain voltages of the off
  devices, at most 1.95 V
- the reverse voltage from drain or source to the p-well, at most 1.95 V
- the forward voltage from the p-well to drain, source or deep n-well, at most 0.3 V

The gate of an on device is not judged. It sits at vdd over a channel at 0 V, so at 1.98 V, the top of
the specification's supply range, it is already 30 mV past the kit's range with no RF (1.989 V at
ff_hot and 0 dBm). The p-well to deep n-well junction is reverse-biased by vdd through the deep n-well
feed. It is the kit's well diode and not part of the nfet, so its reverse voltage (1.93 to 2.36 V at
+5 dBm) is recorded and not judged.

The absolute maximum RF input is +5 dBm (available power, 100 ohm differential), for a steady tone in
any word at any corner; in the 3-bit variant, core word 11 at ss_cold was not read (below). The first judged voltage to reach the kit's range is the forward voltage of
the second device of hplp90's shunt stack in word 01, which reaches 0.3 V at +5.3 dBm at ss_cold
(interpolated between the steps at +5 and +10 dBm; 0.290 V at +5 dBm). The
``compression`` bench of each variant saves the terminals of every switch device, holds a step at
+5 dBm for 200 ns, and prints the judged voltages at every step. Those of the reference step and of the
step at +5 dBm come from a transient without ngspice's device bypass, which would read them tens of mV
off (``doc/transient_accuracy.rst``); the sweep above it is read with bypass. Its rows
``switch_voltage_max_input`` and ``switch_forward_max_input`` hold them within the kit's range at +5 dBm
at every corner. From the clean-clone run of the sign-off (figures in V, worst device and word):

================================= ========= ========= ========= ========= ========= =========
Figure                            2-bit tt  ss_cold   ff_hot    3-bit tt  ss_cold   ff_hot
================================= ========= ========= ========= ========= ========= =========
Drain-source, any device          0.415     0.462     0.390     0.407     0.450     0.436
Gate-source, off device           0.242     0.273     0.222     0.237     0.266     0.236
Gate-drain, off device            0.194     0.207     0.190     0.225     0.205     0.242
Reverse junction                  0.269     0.306     0.244     0.264     0.299     0.265
Forward junction (limit 0.3)      0.255     0.290     0.230     0.251     0.283     0.250
Gate of an on device, not judged  1.813     1.633     1.994     1.817     1.636     1.997
Input where forward reaches 0.3   +6.5 dBm  +5.3 dBm  +7.4 dBm  +6.6 dBm  +5.5 dBm  +6.8 dBm
================================= ========= ========= ========= ========= ========= =========

The 3-bit rows read core word 00, with the swap straight and crossed. The same deck run on the other
core words at +5 dBm (2026-12-24) read the largest forward voltage as 0.287 and 0.252 V in core words
01 and 10 at ss_cold, and 0.252 and 0.249 V in core word 01 at tt and ff_hot. Core word 11 at ss_cold
gave no figure: the post script failed its +18 dBm sweep step, whose gain still moved 0.012 dB across
its window, more than the 0.01 dB allowed.

Above the maximum input the p-well junctions forward-bias further (0.50 V at +10 dBm at ss_cold), and
the drain-source voltage of an off shunt device reaches 1.95 V near +21 dBm in the 2-bit macro and
stays under it up to +22 dBm in the 3-bit variant. The gate voltages and the reverse junctions stay
under 1.95 V up to +22 dBm. These sweep figures are read with bypass. A run without it, from +10 to
+22 dBm over both variants and the three corners, moved the drain-source, gate and reverse junction
voltages by up to 18 mV and the forward junction voltages by up to 7 mV (``doc/transient_accuracy.rst``). The input P1dB and IIP3 figures of this datasheet are therefore taken past
the maximum input, as characterisation figures.

A word change under RF moves the gates through their 40 kohm feeds for about 30 ns, and the voltage
across each stack is shared anew while they move. ``make hot-switching`` (outside CI, 2026-12-24, on the
extracted cores of main, without device bypass) flips every bit at once with a steady +5 dBm tone, from
word 00 to 11 and back and from 000 to 111 and back through the swap, at every corner. Before and after
the change every judged voltage is within the kit's range. Through the change:

===================== ========= ========= ========= ========= ========= =========
Largest through (V)   2-bit tt  ss_cold   ff_hot    3-bit tt  ss_cold   ff_hot
===================== ========= ========= ========= ========= ========= =========
Judged, not forward   0.92      0.86      1.01      0.93      0.87      1.01
Forward junction      0.325     0.358     0.298     0.325     0.356     0.302
===================== ========= ========= ========= ========= ========= =========

The judged peak is the gate voltage of a device that is turning off while its gate passes mid-supply,
and it stays far under 1.95 V. The forward junction voltage passes 0.3 V briefly after the change, by
up to 0.06 V at ss_cold, because a gate that is turning on couples its step into the p-well. A word
change with a +5 dBm tone therefore leaves the kit's documented range briefly. Change the word with the
input at or below the absolute maximum and expect that excursion, or lower the input during the change.
Hot switching was run at +5 dBm only.

Drawn cells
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

The bias driver is three inverter stages of one nfet (1 um) and one pfet (4 um) each, drawn by the
cores' script: g_lp is the bit inverted, g_hp is g_lp inverted, and the body stage holds the body line
at vss. Its output reaches 90 % of its swing 0.41, 1.30 and 0.37 ns after the bit crosses half swing at
tt, ss_cold and ff_hot, into the gate feeds and gates of a core (limit 35 ns, a tenth of the 0.35 us
that the wake-up budget gives the gate nets), and it takes 167 um2.

.. image:: plots/hplp45_layout.png

.. image:: plots/hplp90_layout.png
