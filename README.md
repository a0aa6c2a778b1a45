# clasp-beam-shifter

clasp-beam-shifter is a hard macro on SKY130 that steers a two-element wrist antenna away from body
shadowing. It is a differential 2-bit phase shifter for 2.40 to 2.48 GHz, built from two cascaded
switched high-pass/low-pass T-networks of 45 and 90 degrees. Each unit gives plus or minus half its
step, so one small coil per arm serves both states, and the off-state capacitance of each switch is
absorbed into the network capacitors. A small sequencer holds the reference phase after enable, applies
the phase word after a counted settling interval and then raises `ready`.

A second variant, `clasp_beam_shifter3`, covers the full circle in 45 degree steps with a third bit. It
adds a polarity swap (`cross180`) that exchanges the two lines between the halves of the middle coil, a
third bias driver and the 3-bit sequencer, and it keeps the cores of the 2-bit macro:

```
 rf_in --Ls45-- hplp45 --Lmid45-- cross180 --Lmid90-- hplp90 --Ls90-- rf_out
                                     |
 en, clk, word[2:0] --> sequencer3 --> b45, b90, b180, ready;  b180 --> bias_driver --> g_hp, g_lp, body of cross180
```

```
             hplp45 (+/-22.5 deg)                        hplp90 (+/-45 deg)
 rf_in_p --Ls45--[Cs||Ss]--T--[Cs||Ss]--Lmid--[Cs||Ss]--T--[Cs||Ss]--Ls90-- rf_out_p
                           |                              |
                        [Cp||Sp]                       [Cp||Sp]
                           |                              |
                          Lp45 -- vss (centre tap)       Lp90 -- vss (centre tap)
                           |                              |
                        [Cp||Sp]                       [Cp||Sp]
                           |                              |
 rf_in_n --Ls45--[Cs||Ss]--T--[Cs||Ss]--Lmid--[Cs||Ss]--T--[Cs||Ss]--Ls90-- rf_out_n

 en, clk, word[1:0] --> sequencer --> b45, b90, ready
 b45 --> bias_driver --> g_hp, g_lp, body of hplp45
 b90 --> bias_driver --> g_hp, g_lp, body of hplp90
```

The relative phase is 45 x word[0] + 90 x word[1] degrees, as a lead. Word 00 is the reference state.

Both variants are hard macros, drawn in two levels by one script. Each holds everything but the coils,
which stay lumped models outside it on its coil pins. `rf_block` holds both switch cores and their bias
drivers, with b45 and b90 as pins, and `clasp_macro` adds the 2-bit sequencer routed by the stock
OpenROAD flow. `rf_block3` adds the swap and its driver between the cores, and `clasp_macro3` adds the
routed 3-bit sequencer:

```
   Ls45      Lmid45     Lmid90     Ls90       Lp45         Lp90         lumped coils, outside the macro
  rf_in-x1   x2-c1      c2-x3      x4-rf_out  y45_p-y45_n  y90_p-y90_n  (clasp_macro: one Lmid, x2-x3)
 +------------------------------------------------------------------------------+
 | coil edge: metal5 coil pins (x1 to x4, y45, y90; c1 and c2 in clasp_macro3)  |
 | +----------------------------------------------------------+                 |
 | | rf_block3 (rf_block: the same without cross180)          |                 |
 | |  +-------------+    +-------------+    +-------------+   |                 |
 | |  | hplp45 core |    | cross180    |    | hplp90 core |   |                 |
 | |  +-------------+    +-------------+    +-------------+   |  +------------+ |
 | |  bias_driver b45    bias_driver b180   bias_driver b90   |  | sequencer3 | |
 | |  metal4 vdd and vss stripes across a metal5-free band    |  +------------+ |
 | +----------------------------------------------------------+                 |
 | control edge: en, clk, word_0 to word_2, ready                               |
 +------------------------------------------------------------------------------+
   clasp_macro3 (clasp_macro: rf_block and the 2-bit sequencer)
```

## Results

Every block is drawn. The whole-circuit rows of `signoff/clasp_beam_shifter.toml` simulate the drawn
cores and bias drivers and the routed sequencer, each as extracted from its layout ("extracted" below),
and the model rows use the Verilog-A model fitted to the extracted cores at each corner. The `rf_block`,
`rf_block3`, `clasp_macro` and `clasp_macro3` rows come from the flat extraction of that block. Rows
marked "own" are the project's, with the kit's documented range of nfet_01v8 as their limit (datasheet,
Maximum RF input); every other limit is the specification's. The run is `bash .ci/run` on a clean
clone, 2026-12-24, which calls `make test` (reports in `build/signoff/CONFIG/report.json`).

| Figure | Limit | tt | ss_cold | ff_hot | Bench | From |
|---|---|---|---|---|---|---|
| Insertion loss, every word, band | at most 5.0 dB | 1.48 dB | 1.77 dB | 1.60 dB | `sparam` | extracted |
| RMS phase error, band | at most 5.0 deg | 0.34 deg | 0.62 deg | 1.12 deg | `sparam` | extracted |
| Return loss, both ports | at least 10 dB | 21.9 dB | 16.8 dB | 17.0 dB | `sparam` | extracted |
| Input P1dB, worst word | at least +3 dBm | +15.2 dBm | +14.9 dBm | +15.5 dBm | `compression` | extracted |
| IIP3, worst word | at least +10 dBm | +22.4 dBm | +21.7 dBm | +23.0 dBm | `model` | model |
| Model against transistors, insertion phase | at most 2 deg | 0.05 deg | 0.05 deg | 0.04 deg | `model` | model and extracted |
| Wake-up to 2 deg | at most 1.5 us | 0.40 us | 0.40 us | 0.41 us | `wake` | extracted |
| Supply current, clocked | at most 10 uA at tt | 2.42 uA | | | `wake` | extracted |
| RMS phase error, whole circuit, 2.44 GHz | at most 5.0 deg | 0.46 deg | 0.73 deg | 0.21 deg | `function` | extracted |
| Largest judged switch voltage at +5 dBm (own row) | at most 1.95 V | 0.42 V | 0.46 V | 0.39 V | `compression` | extracted |
| Largest forward p-well voltage at +5 dBm (own row) | at most 0.3 V | 0.255 V | 0.290 V | 0.230 V | `compression` | extracted |
| Phase step error, hplp45 alone | at most 4 deg | 0.36 deg | 0.72 deg | 1.30 deg | `unit` | extracted hplp45 |
| Phase step error, hplp90 alone | at most 4 deg | 0.23 deg | 1.27 deg | 1.01 deg | `unit` | extracted hplp90 |
| Bias driver output edge into a core's gate net | at most 35 ns | 0.41 ns | 1.32 ns | 0.37 ns | `edge` | extracted bias_driver |
| RMS phase error of the RF block, band | at most 5.0 deg | 1.51 deg | 1.69 deg | 0.59 deg | `rf_sparam` | extracted rf_block |
| Supply current of the macro, clocked, no RF | at most 10 uA at tt | 2.45 uA | | | `supply` | extracted clasp_macro |
| RF wiring outside the cores, worst node | at most 20 fF | 0.23 fF | | | `wiring` | extracted clasp_macro |
| Sequencer bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | | | `logic` | RTL and routed netlist |
| Sequencer routing and design rule violations | 0 | 0 | | | `flow` | routed |
| Sequencer setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 5.12 and 0.11 ns | | | `flow` | routed |
| Amplitude imbalance, 10 mismatch samples | stretch, no limit | 0.0025 to 0.0041 dB | | | `mismatch` | extracted |
| Phase imbalance, 10 mismatch samples | stretch, no limit | 0.008 to 0.024 deg | | | `mismatch` | extracted |
| Grid vias to vdd and vss at ten heights (own test) | at least 1 each | 7 and 7 at every height | | | `make supply-reach` | LEF |
| Area: hplp45, hplp90, bias_driver | reported | 16,352, 12,448 and 167 um2 | | | layout | layout |
| Area: rf_block, clasp_macro | reported | 41,963 and 55,537 um2 | | | layout | layout |

The rows of the 3-bit variant (`signoff/clasp_beam_shifter3.toml`, and `signoff/cross180.toml` for the
swap alone) hold the 2-bit rows' limits, which are the specification's, over eight words, in the same
run:

| Figure, 3-bit variant | Limit | tt | ss_cold | ff_hot | Bench | From |
|---|---|---|---|---|---|---|
| Insertion loss, every word, band | at most 5.0 dB | 1.96 dB | 2.32 dB | 2.11 dB | `sparam` | extracted |
| RMS phase error over eight words, band | at most 5.0 deg | 0.33 deg | 0.73 deg | 1.26 deg | `sparam` | extracted |
| Return loss, both ports | at least 10 dB | 21.3 dB | 17.5 dB | 17.0 dB | `sparam` | extracted |
| Input P1dB, worst word | at least +3 dBm | +14.3 dBm | +14.6 dBm | +13.4 dBm | `compression` | extracted |
| IIP3, worst word | at least +10 dBm | +21.1 dBm | +21.2 dBm | +20.9 dBm | `model` | model |
| Model against transistors, insertion phase | at most 2 deg | 0.12 deg | 0.11 deg | 0.20 deg | `model` | model and extracted |
| Wake-up to 2 deg | at most 1.5 us | 0.40 us | 0.40 us | 0.41 us | `function` | extracted |
| Supply current, clocked | at most 10 uA at tt | 2.23 uA | | | `supply` | extracted |
| RMS phase error, whole circuit, eight words, 2.44 GHz | at most 5.0 deg | 0.47 deg | 0.87 deg | 0.44 deg | `function` | extracted |
| Largest judged switch voltage at +5 dBm (own row) | at most 1.95 V | 0.41 V | 0.45 V | 0.44 V | `compression` | extracted |
| Largest forward p-well voltage at +5 dBm (own row) | at most 0.3 V | 0.251 V | 0.283 V | 0.250 V | `compression` | extracted |
| Swap step error, cross180 alone | at most 1 deg | 0.34 deg | 0.34 deg | 0.35 deg | `unit` | extracted cross180 |
| RMS phase error of rf_block3, eight words, band | at most 5.0 deg | 1.55 deg | 1.57 deg | 0.86 deg | `rf_sparam` | extracted rf_block3 |
| Supply current of clasp_macro3, clocked, no RF | at most 10 uA at tt | 2.44 uA | | | `supply` | extracted clasp_macro3 |
| RF wiring outside the cores and the swap, worst node | at most 20 fF | 0.24 fF | | | `wiring` | extracted clasp_macro3 |
| 3-bit sequencer bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | | | `logic` | RTL and routed netlist |
| 3-bit sequencer violations, setup and hold slack | 0, at least 0 ns | 0, 5.12 and 0.13 ns | | | `flow` | routed |
| Amplitude and phase imbalance, 10 mismatch samples | stretch, no limit | 0.0027 to 0.0047 dB, 0.012 to 0.039 deg | | | `mismatch` | extracted |
| Grid vias to vdd and vss at ten heights (own test) | at least 1 each | 11 and 10 at every height | | | `make supply-reach` | LEF |
| Area: cross180, rf_block3, clasp_macro3 | reported | 10,069, 59,770 and 73,849 um2 | | | layout | layout |

Both variants' whole-circuit runs simulate each sequencer with its wiring capacitance placed to ground,
which cut their CPU by about a third (`doc/failures/sequencer_coupling_cpu.rst`).

`signoff run` ends `SIGNOFF PASS` on every configuration: `signoff/clasp_beam_shifter.toml` (the
specification's rows, with the planted faults `swapped_gate_feeds`, `dropped_reference_hold` and
`unbiased_deep_nwell` caught), `signoff/hplp45.toml` and `signoff/hplp90.toml` (the planted layout fault
`body_tap_open` caught), `signoff/bias_driver.toml`, `signoff/rf_block.toml`, `signoff/clasp_macro.toml`
(with its LEF, and the planted fault `exchanged_driver_outputs` caught),
`signoff/clasp_beam_shifter3.toml`, `signoff/cross180.toml` (the planted fault
`cross_gate_on_straight_net` caught), `signoff/rf_block3.toml` (the planted fault `exchanged_swap_gates`
caught) and `signoff/clasp_macro3.toml` (with its LEF). Each drawn cell's configuration holds DRC zero
and an LVS match. The whole run took 34 min 11 s on 8 cores.

`signoff/pending` holds no row of a configuration. It lists two CPU budgets that are missed: the
eight-word `function` deck took 448 to 504 s in two runs against 480 s a long deck, and all simulation
about 70 to 74 CPU-minutes against 60 (`doc/cpu_time.rst`). It also lists the high-input mode of the
plan, which is not built yet.

The datasheet also gives what a chip team needs to place either macro: the absolute maximum RF input
(+5 dBm, set by the forward p-well voltage of the off shunt stacks against the kit's range, read
without device bypass), what a word
change under that input does, and how far the coils may stray (each within 5 % and all together within
2.5 % keep every design target, and 10 % keeps every row of the specification).

The RF block's own row reads Magic's linear well capacitors, where the whole-circuit rows use the kit's
well diodes with their bias, so it reads higher at tt and ss_cold (`doc/rf_block.rst`). Those diodes
are simulated with the series resistance of their p-well to deep n-well model set to zero; the
datasheet's Characteristics say why, and a deck that places the top level needs the same. The transient
figures carry a time-step error that `make convergence` measures, given beside each in the datasheet.
The crossings of the specification's ranges are in `doc/crossings.rst`, and the datasheet is
`doc/datasheet.rst`.

![Relative phase error and insertion loss over the band at three corners](doc/plots/phase_and_loss.png)

![Insertion phase through wake-up with word 11 at tt](doc/plots/wake_phase.png)

![The 3-bit variant: phase error and insertion loss of the eight words at three corners](doc/plots/phase_and_loss3.png)

![The drawn polarity swap cross180](doc/plots/cross180_layout.png)

![The drawn hard macro, rf_block on the left and the routed sequencer on the right](doc/plots/clasp_macro_layout.png)

![The drawn full-circle macro, rf_block3 with the swap between the cores and the routed 3-bit sequencer](doc/plots/clasp_macro3_layout.png)

## Macro pins

Both macros have their coil pins on the top edge and their control pins on the bottom edge. The coil
values are those of `rf_coils` in `circuits/clasp_beam_shifter.spice` and of `rf_coils3` in
`circuits/clasp_beam_shifter3.spice`, and the datasheet gives how far each may stray (Coils).
`doc/macro.rst` gives the floorplan and the LEF.

| Pin | Macro | Layer, edge | Connects to |
|---|---|---|---|
| x1_p, x1_n | both | metal5, top | Ls45, whose other end is rf_in_p, rf_in_n |
| x2_p, x2_n | both | metal5, top | Lmid (clasp_macro) or Lmid45 (clasp_macro3), hplp45 end |
| c1_p, c1_n | clasp_macro3 | metal5, top | Lmid45, swap end |
| c2_p, c2_n | clasp_macro3 | metal5, top | Lmid90, swap end |
| x3_p, x3_n | both | metal5, top | Lmid (clasp_macro) or Lmid90 (clasp_macro3), hplp90 end |
| x4_p, x4_n | both | metal5, top | Ls90, whose other end is rf_out_p, rf_out_n |
| y45_p, y45_n | both | metal5, top | Ends of the centre-tapped shunt coil Lp45, tap on vss |
| y90_p, y90_n | both | metal5, top | Ends of the centre-tapped shunt coil Lp90, tap on vss |
| en, clk, word_0, word_1 | both | metal2, bottom | Sequencer inputs |
| word_2 | clasp_macro3 | metal2, bottom | Sequencer input, adds 180 deg |
| ready | both | metal2, bottom | Sequencer output |
| vdd | both | metal4 stripes across the control band | Supply, 1.62 to 1.98 V |
| vss | both | metal4 stripes across the control band | Ground, also the RF ground |

The supply stripes are 1.6 um wide and alternate every 20 um, from y = 0.5 to 32.0 um, across a band of
the control edge that holds no metal5 of the macro and is 33 um tall (14 stripes in `clasp_macro`, 21 in
`clasp_macro3`). Each horizontal metal5 strap of the stock sky130hd grid (1.6 um on a 27.2 um pitch) that
crosses the band lies on every stripe of its net, at any height of the grid. `make supply-reach` places
each macro under that grid at ten heights and found a via from the grid to every vdd and vss stripe at
every height (`doc/supply_reach.rst`). The LEF obstructs metal5 region by region, over each unit, the RF
corridor, the wiring above the band and the sequencer, and metal4 everywhere but the stripes.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice 45, Yosys, Icarus Verilog, Magic,
Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, OpenVAF, Python 3 with NumPy,
Tcl 8.6 with tcllib, and `signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Routes the sequencer if it is not built, draws and extracts every cell, and runs the typical characterisation (`sparam` and `function` at tt), printing each figure |
| `make test` | What CI runs: builds from source, routes both sequencers, draws and extracts every cell, runs the unit tests, runs `make supply-reach`, runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout`, `make extract` | Draws both cores, the polarity swap, the bias driver, both RF blocks and both macros into `build/layout/`, and writes the netlists that the benches simulate into `build/extracted/own/` |
| `make macro` | Writes the hard macros' GDS and LEF, `build/layout/clasp_macro.gds`, `clasp_macro.lef`, `clasp_macro3.gds` and `clasp_macro3.lef` (the same as `make layout`; needs `make flow flow3` first) |
| `make supply-reach` | Places each macro's LEF at ten heights in a small floorplan under the stock sky130hd power grid and counts the grid's vias to its vdd and vss pins, failing when any height gets none (see `doc/supply_reach.rst`) |
| `make coil-tolerance` | Runs `sparam` of both variants at tt, ss_cold and ff_hot with each coil, every coil, the coils' Q and their feeds moved, and prints the coils' estimated footprints, outside CI (about 25 minutes; see the datasheet, Coils) |
| `make flow` | Runs the sequencer through the stock OpenROAD flow into `build/flow/`, with the routed netlist as a subcircuit in `build/flow/sequencer.spice` and the routed GDS, its pins on metal, in `build/flow/sequencer.gds` |
| `make flow3` | Runs the 3-bit sequencer of clasp_beam_shifter3 through the same flow into `build/flow3/`, with `build/flow3/sequencer3.spice` and `build/flow3/sequencer3.gds` |
| `make model` | Compiles the unit models into `build/model/hplp_unit.osdi` and `build/model/cross_unit.osdi` |
| `make records` | Fits the model at tt and writes compression, AM-PM and IIP3 over input power into `build/records/`, with two transistor two-tone runs for comparison (about 15 minutes) |
| `make sizing` | Re-solves the network element values on the extracted cores, and the coils of the 3-bit variant with the drawn swap in the path (see `doc/network_sizing.rst`) |
| `make unpowered` | Runs `sparam` of the 3-bit variant at tt with vdd at 0 V into `build/unpowered/`, outside CI (see the datasheet, Full-circle variant) |
| `make crossings` | Runs `sparam`, `wake` and `function` at the crossings of the specification's ranges, outside CI (see `doc/crossings.rst`) |
| `make convergence` | Runs each transient bench at its time step and at a quarter of it, outside CI, and tabulates the difference (see `doc/transient_accuracy.rst`, about 40 minutes) |
| `make hot-switching` | Flips every bit of both variants under RF at the stated maximum input, both ways, at tt, ss_cold and ff_hot, outside CI, into `build/hot_switching/` (see the datasheet, Maximum RF input) |
| `make plots` | Redraws the plots in `doc/plots/` from the last sign-off and records runs and the drawn cores and macro; needs matplotlib |

`make test` takes 26 to 34 minutes on 8 cores, depending on the load of the machine (`doc/cpu_time.rst`).

## Using the model

`model/hplp_unit.va` is one unit, both lines, with its coils. Its control input takes b45 or b90 as a
voltage, and the switch gates follow it through the fitted time constants, so a word change or a wake-up
can be simulated. Fit the cards at a corner with the model bench, which writes them to
`build/signoff/clasp_beam_shifter.sim.model/spec/model/CORNER/hplp_units.spice`:

```
make model
signoff sim signoff/clasp_beam_shifter.toml model --corner tt
```

Then, in your own ngspice deck, cascade the two units. Each card holds its unit's coils, with the
middle coil split between the units, so the two instances make the whole RF path between 100 ohm ports:

```
.include hplp_units.spice
vb45 b45 0 0
vb90 b90 0 1.8
n45 rf_in_p rf_in_n mid_p mid_n b45 0 unit45
n90 mid_p mid_n rf_out_p rf_out_n b90 0 unit90
.control
pre_osdi build/model/hplp_unit.osdi
...
.endc
```

OSDI instance names start with `n`. The fitted values at each corner, and how the model compares with
the transistors, are in the datasheet (Behavioural model).

### The 3-bit variant

For `clasp_beam_shifter3`, `model/cross_unit.va` is the polarity swap: a straight and a cross path in
each line, each with its on resistance, its capacitance and the turn-on current that sets compression
and intermodulation when it is off, and gates that follow the control through the fitted time
constants, so a toggle of b180 can be simulated. It holds no coil, because the two Lmid halves belong to
the HP/LP units on either side.

| Port | Connects to |
|---|---|
| c1_p, c1_n | Output of unit45, the end of the first Lmid half |
| c2_p, c2_n | Input of unit90, the end of the second Lmid half |
| ctrl | b180 as a voltage, low for straight and high for crossed |
| vss | Ground |

The 3-bit bench is `python3 model/model_bench.py --word-bits 3`, the `model` bench of
`signoff/clasp_beam_shifter3.toml`. It fits all three units at the corner, with the coils of
`circuits/clasp_beam_shifter3.spice`, and writes their cards to `clasp_units3.spice` in its run folder
(`signoff sim signoff/clasp_beam_shifter3.toml model --corner tt` writes
`build/signoff/clasp_beam_shifter3.sim.model/spec/model/tt/clasp_units3.spice`). It reads the swap's gate time constants at the nets ga1_p and
gb1_p of `cross180`, so a drawn swap must carry those labels, as the cores carry gs1_p and gp1_p.
Cascade the three units in this order:

```
.include clasp_units3.spice
vb45 b45 0 0
vb90 b90 0 1.8
vb180 b180 0 1.8
n45 rf_in_p rf_in_n c1_p c1_n b45 0 unit45
n180 c1_p c1_n c2_p c2_n b180 0 swap180
n90 c2_p c2_n rf_out_p rf_out_n b90 0 unit90
.control
pre_osdi build/model/hplp_unit.osdi
pre_osdi build/model/cross_unit.osdi
...
.endc
```

This deck sets word 110, a lead of 270 degrees. The model has no supply pin, so one of its paths is
always on. It does not show the transistors' blocked state with vdd at 0 V, in which every path is off.

## Ports with the coils

With the coils in place, the shifter (`clasp_beam_shifter` in `circuits/clasp_beam_shifter.spice`, which
the whole-circuit benches simulate) has these ports.

| Port | Direction | Description |
|---|---|---|
| rf_in_p, rf_in_n | inout | RF input, 100 ohm differential, DC level 0 V |
| rf_out_p, rf_out_n | inout | RF output, 100 ohm differential, DC level 0 V |
| en | input | Enable, asynchronous. Low holds the reference state and resets the sequencer. Must be low while vdd ramps |
| clk | input | 16 MHz clock |
| word_0, word_1 | input | Phase word, synchronous to clk. word_0 selects +45 deg, word_1 selects +90 deg |
| ready | output | High once the word is applied and the phase has settled. Valid from the second clock edge after a word change |
| vdd, vss | supply | 1.62 to 1.98 V. vss is also the RF ground |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | Hand-written SPICE: `hplp45`, `hplp90` (switch cores), `cross180` (polarity swap), `bias_driver`, `rf_block`, `rf_block3`, `clasp_macro`, `clasp_macro3`, `coils`, the top levels of both variants, and `size_network.py`, which solves the network values |
| `rtl/` | `sequencer.sv` |
| `model/` | `hplp_unit.va`, the Verilog-A model of one HP/LP unit, `cross_unit.va`, the polarity swap of the 3-bit variant, with their bench, fit and long records |
| `layout/` | `cores.tcl`, the Magic script that draws `hplp45`, `hplp90`, `cross180` and `bias_driver` from the kit's device generators, `macro.tcl`, which places them in `rf_block` and `rf_block3` and each of those with its routed sequencer in `clasp_macro` and `clasp_macro3`, with their LEFs, the extracted netlist filter, the wiring capacitance reader and the layout pictures |
| `flow/` | The script, configuration and constraints that take the sequencer through the stock OpenROAD flow, with its report reader and netlist tools |
| `benches/` | ngspice decks with their measurement scripts: `sparam`, `compression`, `wake`, `function`, `mismatch`, `unit_hplp45`, `unit_hplp90` for the cores alone, `unit_cross180` for the swap alone, `driver_edge` for the bias driver, `rf_block_sparam` and `rf_block3_sparam` for the RF blocks, `macro_supply` and `macro_supply3` for the macros and `hot_switching` for a word change under RF, with the convergence runner. `switches.inc` and `switches3.inc` list the switch devices whose voltages `compression` and `hot_switching` read, and `switches.tcl` reads them. The `sparam`, `compression`, `function`, `mismatch` and supply decks keep their body in an include (`.inc`) that both word widths share, and the 3-bit decks end in `3.sp`; `logic/`, the sequencers' Icarus benches and their runner |
| `crossings/` | The crossing corners and the script that runs and tabulates them |
| `hot_switching/` | The configurations that add the hot-switching bench to each variant's sign-off configuration, run by `make hot-switching` and not by CI |
| `tolerance/` | The coil tolerance run and the coils' estimated footprints (`make coil-tolerance`) |
| `signoff/` | The sign-off configurations (the whole circuit of each variant, and each drawn cell: cores, swap, driver, both RF blocks and both macros), the locked limits and corners, the 3-bit variant's own limits, and `pending` |
| `tests/` | Unit tests of the measurement code, the fits, the report readers and the netlist filters, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, network sizing, crossings, CPU time, notes on design failures, and the plot script |
