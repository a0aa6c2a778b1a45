# clasp-beam-shifter

clasp-beam-shifter is a hard macro on SKY130 that steers a two-element wrist antenna away from body
shadowing. It is a differential 2-bit phase shifter for 2.40 to 2.48 GHz, built from two cascaded
switched high-pass/low-pass T-networks of 45 and 90 degrees. Each unit gives plus or minus half its
step, so one small coil per arm serves both states, and the off-state capacitance of each switch is
absorbed into the network capacitors. A small sequencer holds the reference phase after enable, applies
the phase word after a counted settling interval and then raises `ready`.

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

## Results

Both switch cores are drawn (`layout/cores.tcl`) and extracted. Every transistor figure below comes from
the extracted cores, with the bias drivers and the sequencer (the kit's standard cells) as netlists, since
they are not drawn. The model figures come from the Verilog-A model fitted to the extracted cores at
each corner. The run is `bash .ci/run` on a clean clone, 2026-12-23, which calls `make test` (report in
`build/signoff/clasp_beam_shifter/report.json`).

| Figure | Limit | tt | ss_cold | ff_hot | Bench | From |
|---|---|---|---|---|---|---|
| Insertion loss, every word, band | at most 5.0 dB | 1.47 dB | 1.77 dB | 1.57 dB | `sparam` | extracted |
| RMS phase error, band | at most 5.0 deg | 0.31 deg | 0.63 deg | 1.13 deg | `sparam` | extracted |
| Return loss, both ports | at least 10 dB | 22.0 dB | 16.9 dB | 17.0 dB | `sparam` | extracted |
| Input P1dB, worst word | at least +3 dBm | +15.0 dBm | +14.6 dBm | +15.3 dBm | `compression` | extracted |
| IIP3, worst word | at least +10 dBm | +22.4 dBm | +21.7 dBm | +23.0 dBm | `model` | model |
| Model against transistors, insertion phase | at most 2 deg | 0.05 deg | 0.05 deg | 0.04 deg | `model` | model and extracted |
| Wake-up to 2 deg | at most 1.5 us | 0.72 us | 0.71 us | 0.72 us | `wake` | extracted |
| Supply current, clocked | at most 10 uA at tt | 0.90 uA | | | `wake` | extracted |
| RMS phase error, whole circuit, 2.44 GHz | at most 5.0 deg | 0.27 deg | 0.88 deg | 0.21 deg | `function` | extracted |
| Phase step error, hplp45 alone | at most 4 deg | 0.34 deg | 0.69 deg | 1.31 deg | `unit` | extracted |
| Phase step error, hplp90 alone | at most 4 deg | 0.21 deg | 1.31 deg | 1.03 deg | `unit` | extracted |
| Sequencer bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 | | | `logic` | RTL and routed netlist |
| Sequencer routing and design rule violations | 0 | 0 | | | `flow` | routed |
| Sequencer setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 5.12 and 0.10 ns | | | `flow` | routed |
| Amplitude imbalance, 10 mismatch samples | stretch, no limit | 0.0022 to 0.0047 dB | | | `mismatch` | extracted |
| Phase imbalance, 10 mismatch samples | stretch, no limit | 0.010 to 0.032 deg | | | `mismatch` | extracted |
| Core area, hplp45 and hplp90 | reported | 16,352 and 12,448 um2 | | | layout | layout |

`signoff run` ends `SIGNOFF PASS` on every configuration: `signoff/clasp_beam_shifter.toml` (every row
above, with the planted faults `swapped_gate_feeds`, `dropped_reference_hold` and `unbiased_deep_nwell`
caught), and `signoff/hplp45.toml` and `signoff/hplp90.toml` (DRC zero, LVS match, the unit row at every
corner, the planted layout fault `body_tap_open` caught). `signoff/pending` holds no row. The crossings
of the specification's ranges are in `doc/crossings.rst`, and the datasheet is `doc/datasheet.rst`.

Since that run the bias driver and the RF block (both cores and both drivers) have been drawn, each with
its own configuration, `signoff/bias_driver.toml` and `signoff/rf_block.toml`, and the whole-circuit
benches simulate the drawn driver. Their rows, figures and layout are in `doc/rf_block.rst`.

![Relative phase error and insertion loss over the band at three corners](doc/plots/phase_and_loss.png)

![Insertion phase through wake-up with word 11 at tt](doc/plots/wake_phase.png)

![The drawn 45 degree core](doc/plots/hplp45_layout.png)

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice 45, Yosys, Icarus Verilog, Magic,
Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, OpenVAF, Python 3 with NumPy,
Tcl 8.6 with tcllib, and `signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Routes the sequencer if it is not built, draws and extracts both cores, and runs the typical characterisation (`sparam` and `function` at tt), printing each figure |
| `make test` | What CI runs: builds from source, routes the sequencer, draws and extracts the cores, runs the unit tests, runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout`, `make extract` | Draws both cores, the bias driver and the RF block into `build/layout/`, and writes the netlists that the benches simulate into `build/extracted/own/` |
| `make flow` | Runs the sequencer through the stock OpenROAD flow into `build/flow/`, with the routed netlist as a subcircuit in `build/flow/sequencer.spice` and the routed GDS, its pins on metal, in `build/flow/sequencer.gds` |
| `make model` | Compiles the unit model into `build/model/hplp_unit.osdi` |
| `make records` | Fits the model at tt and writes compression, AM-PM and IIP3 over input power into `build/records/`, with two transistor two-tone runs for comparison (about 15 minutes) |
| `make sizing` | Re-solves the network element values on the extracted cores (see `doc/network_sizing.rst`) |
| `make crossings` | Runs `sparam`, `wake` and `function` at the crossings of the specification's ranges, outside CI (see `doc/crossings.rst`) |
| `make plots` | Redraws the plots in `doc/plots/` from the last sign-off and records runs and the drawn cores; needs matplotlib |

`make test` takes about 11 minutes on 8 cores (`doc/cpu_time.rst`).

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

## Ports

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
| `circuits/` | Hand-written SPICE: `hplp45`, `hplp90` (switch cores), `bias_driver`, `rf_block`, `coils` and the top level, and `size_network.py`, which solves the network values |
| `rtl/` | `sequencer.sv` |
| `model/` | `hplp_unit.va`, the Verilog-A model of one unit, with its bench, fit and long records |
| `layout/` | `cores.tcl`, the Magic script that draws `hplp45`, `hplp90` and `bias_driver` from the kit's device generators, `macro.tcl`, which places them in `rf_block`, the extracted netlist filter and the layout pictures |
| `flow/` | The script, configuration and constraints that take the sequencer through the stock OpenROAD flow, with its report reader and netlist tools |
| `benches/` | ngspice decks with their measurement scripts: `sparam`, `compression`, `wake`, `function`, `mismatch`, `unit_hplp45`, `unit_hplp90` for the cores alone, `driver_edge` for the bias driver and `rf_block_sparam` for the RF block; `logic/`, the sequencer's Icarus benches and their runner |
| `crossings/` | The crossing corners and the script that runs and tabulates them |
| `signoff/` | The sign-off configurations (the macro, and each drawn core, driver and block), the locked limits and corners, and `pending` |
| `tests/` | Unit tests of the measurement code, the fits, the report readers and the netlist filters, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, network sizing, crossings, CPU time, notes on design failures, and the plot script |
