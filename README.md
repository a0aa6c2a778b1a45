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

Every figure below comes from the schematic (`circuits/`, with junction areas, estimated well areas
and estimated wire loads). No core is drawn yet, so no figure comes from an extracted layout, and the
Verilog-A model is not built yet. The run is `signoff run signoff/clasp_beam_shifter.toml`
of 2026-12-22 (report in `build/signoff/clasp_beam_shifter/report.json`).

| Figure | Limit | tt | ss_cold | ff_hot | Bench | From |
|---|---|---|---|---|---|---|
| Insertion loss, every word, band | at most 5.0 dB | 1.57 dB | 2.10 dB | 1.65 dB | `sparam` | schematic |
| RMS phase error, band | at most 5.0 deg | 0.09 deg | 1.35 deg | 1.05 deg | `sparam` | schematic |
| Return loss, both ports | at least 10 dB | 22.0 dB | 15.3 dB | 16.8 dB | `sparam` | schematic |
| Input P1dB, worst word | at least +3 dBm | +15.3 dBm | +14.9 dBm | +15.8 dBm | `compression` | schematic |
| Wake-up to 2 deg | at most 1.5 us | 0.71 us | 0.71 us | 0.72 us | `wake` | schematic |
| Supply current, clocked | at most 10 uA at tt | 1.00 uA | 0.98 uA | 1.71 uA | `wake` | schematic |
| RMS phase error, whole circuit, 2.44 GHz | at most 5.0 deg | 0.16 deg | 1.76 deg | 0.19 deg | `function` | schematic |
| Amplitude imbalance, 10 mismatch samples | stretch, no limit | 0.0005 to 0.0019 dB | | | `mismatch` | schematic |
| Phase imbalance, 10 mismatch samples | stretch, no limit | 0.007 to 0.049 deg | | | `mismatch` | schematic |
| IIP3 | at least +10 dBm | not built | | | `model` | model |
| Model against transistors | at most 2 deg | not built | | | `model` | model |

Rows that are not met or not built yet are listed in `signoff/pending`, which `make test` prints.

![Relative phase error and insertion loss over the band at tt](doc/plots/phase_and_loss.png)

![Insertion phase through wake-up with word 11 at tt](doc/plots/wake_phase.png)

## Getting started

You need the SKY130 PDK under `$PDK_ROOT` (`sky130A`), ngspice 45, Yosys, Icarus Verilog, Tcl 8.6
with tcllib, and `signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer and runs the typical characterisation (`sparam` and `function` at tt), printing each figure |
| `make test` | What CI runs: builds from source, runs the unit tests, runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make sizing` | Re-solves the network element values with the switch parasitics in place (see `doc/network_sizing.rst`) |
| `make plots` | Redraws the plots in `doc/plots/` from the last sign-off run; needs matplotlib |

`make test` takes about 8 minutes on 8 cores.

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
| `circuits/` | Hand-written SPICE: `hplp45`, `hplp90` (switch cores), `bias_driver`, `coils` and the top level |
| `rtl/` | `sequencer.sv` |
| `benches/` | ngspice decks: `sparam`, `compression`, `wake`, `function`, `mismatch` |
| `scripts/` | Sequencer synthesis and SPICE conversion, measurement scripts, network sizing |
| `signoff/` | The sign-off configuration, the locked limits and corners, and `pending` |
| `tests/` | Unit tests of the measurement code and the sequencer smoke test |
| `doc/` | Datasheet, design review, network sizing, CPU time and notes on design failures |
