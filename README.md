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

RESULTS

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
| `benches/` | The `tia` and `ctle` decks, the lane and model bench (`lane.py`), its measurements (`lane_measure.py`) and the logic bench (`logic.py`) |
| `model/` | The peak-distortion model of the lane, fed by the block responses at the corner |
| `rtl/` | The logic, with its bench in `rtl/bench/` |
| `tools/` | Kit header, gm/ID and inverter delay tables, TIA sizing and the training wrapper |
| `tests/` | Unit tests, test inputs written by the project (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review table, the design notes and the plots |
