# CITRAL

CITRAL is a 1.25 Gb/s NRZ optical receiver slice on SKY130 at 1.8 V, for the electrical side of a low-cost optical module on 10 to 50 m of graded-index PMMA polymer fibre. It takes the photocurrent of an external photodiode at its input pad and delivers 16-bit words at 78.125 MHz. A shunt-feedback TIA with a matched replica and an input DAC feeds a source-degenerated CTLE, a two-stage postamplifier and a StrongARM slicer on a bench clock. A TSPC 1:8 demultiplexer and SystemVerilog logic build the words. The CTLE is adapted by spectrum balancing: the power of the postamplifier output through a low-pass at 0.2 times the bit rate is compared with its power through a band path, and the logic integrates the sign into the CTLE code.

```
 photodiode ─ pad ─┬─ TIA ───────────┐                                          bench clock
   (bench)   ESD   │                 ├─ CTLE ─ postamp ─┬─ slicer ─ demux 1:8 ─┬─ byte[7:0]
               input DAC replica TIA ┘ (code[3:0]) (gain)│     ▲        ▲      ├─ word_clk
                                                         │     └─ clock_buffer (runs from rstb)
                                                         └─ adapt_filter ─ power_detector x2 ─ adapt_comparator
 logic (word_clk): final 1:2, word register, bring-up, DC calibration, gain choice, CTLE adaptation
```

## Results

Every figure below comes from a schematic simulation, with junction areas and estimated wire loads, of the blocks in `ip/`, or from the model fed by those simulations. Nothing is extracted from a layout yet. The lane figures come from `signoff sim signoff/citral.toml lane --corner C` (the `lane` bench of `benches/lane.py`), which compares 160 PRBS7 bits after 40 bits of settling at each corner. A run of 160 bits proves no low error rate. The model's error-rate estimates in `model.json` assume the integrated noise of the chain's `.noise` run and 5 ps rms of clock jitter.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Bit errors, PRBS7 through 50 m | 0 | 0 of 160 | 0 of 160 | 0 of 160 | transistor lane, schematic |
| Eye height at the slicer input, 50 m | ≥ 60 mV at ss | 66.9 mV | 51.7 mV | 46.6 mV | transistor lane, schematic |
| Eye height at the slicer input, 50 m | | 98.8 mV | 111.8 mV | 71.9 mV | model |
| Model against transistor eye | ≤ 20 % | 47.6 % | 116 % | 54.4 % | lane bench |
| Sampling instant minus model eye centre | ≤ 0.1 UI | 0.002 UI | 0.002 UI | 0.002 UI | lane bench, schematic |
| Latency, first photocurrent edge to word register | ≤ 56 UI | 21.6 UI | 22.3 UI | 21.2 UI | transistor lane, schematic |
| Energy per bit (stretch) | ≤ 30 pJ/bit at tt | 11.1 pJ/bit | 9.4 pJ/bit | 14.6 pJ/bit | transistor lane, schematic |
| Adapted code from the eye optimum, 10 m | ≤ 1 code | 1 | 1 | 9 | model, logic in Icarus |
| Adapted code from the eye optimum, 50 m | ≤ 1 code | 4 | 4 | 1 | model, logic in Icarus |
| Words to settle within one code, 10 m | < 4096 | 1311 | 1567 | never | model, logic in Icarus |
| Words to settle within one code, 50 m | < 4096 | never | never | 1439 | model, logic in Icarus |
| TIA transimpedance into 3.15 pF | ≥ 54 dBΩ at ss | 53.7 dBΩ | 55.3 dBΩ | 52.4 dBΩ | `tia` bench, schematic |
| TIA bandwidth into 3.15 pF | ≥ 550 MHz at ss | 826 MHz | 824 MHz | 981 MHz | `tia` bench, schematic |
| CTLE peaking at 625 MHz, code 0 | ≤ 2 dB at ss | 0.92 dB | 1.22 dB | 0.47 dB | `ctle` bench, schematic |
| CTLE peaking at 625 MHz, code 15 | ≥ 7 dB at ss | 9.19 dB | 9.65 dB | 7.64 dB | `ctle` bench, schematic |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | `logic` bench, RTL in Icarus |
| Input DAC reference change, −20 to 85 °C (own row) | ≤ 5 % | 1.8 % | 0.2 % | 2.0 % | `bias` bench, schematic |

The logic bench also raises the time-out without light, flags a calibration that cannot succeed and holds the codes through idle. The rows that are not met, and the parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`. The eye of the transistor lane at 50 m and tt is in `doc/img/eye_50m_tt.png`, and the loss of the fibre with source in `doc/img/channel_loss.png`. Both were written by `make lane` (the lane bench at tt) and copied there.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys and Python 3 with `venv`. `signoff` is a tool that the project needs and does not contain: it runs the benches at the corners of the specification and holds every figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lane` | Measures every block on transistors at tt, runs the model, trains the logic on it, and runs the transistor lane with PRBS7 through 50 m. It prints the figures and writes the eye plot into the run folder. |
| `make check` | Runs the unit tests, then `signoff run signoff/citral.toml`, then prints `signoff/pending`. This is what CI runs. |
| `make model` | The model bench alone at tt (block measurements, model and training). |
| `make logic` | The logic's self-checking bench in Icarus. |
| `make gmid` | The gm/ID tables of the kit devices at tt, ss and ff, into `build/gmid/`. |

`.ci/run` installs what is missing, builds the Python environment from `requirements.txt`, compiles and synthesises the logic, and runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block, with the reason for each size beside the device, and the lane top level `rx_lane.spice` |
| `benches/` | The `tia`, `ctle` and `bias` decks, the lane and model bench (`lane.py`), its measurements (`lane_measure.py`) and the logic bench (`logic.py`) |
| `model/` | The peak-distortion model of the lane, fed by the block responses at the corner |
| `rtl/` | The logic, with its bench in `rtl/bench/` |
| `tools/` | Kit header, gm/ID and inverter delay tables, TIA sizing and the training wrapper |
| `tests/` | Unit tests, test inputs written by the project (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review table, the design notes and the plots |
