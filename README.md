# ataslewbuffer

ataslewbuffer is a 0.5 V bulk-driven class-AB unity-gain buffer for SKY130. It drives an electrode reference line and its 4.7 to 22 nF decoupling capacitor from an energy-harvesting rail of 0.45 to 0.55 V, over 0 to 70 C, slews at least 0.5 V/ms into 10 nF and rests at no more than 3 uA. Every device is a pfet_01v8_lvt or an nfet_01v8_lvt in deep n-well, so the NMOS bodies are free nodes and every device runs in subthreshold.

The inputs drive the n-wells of a tail-less PMOS pair, so no threshold stands between the rails and the input range. The weak edge, the rising one, gets two helpers: a pull-up mirror whose thresholds are steered through the bodies (M13 M14), which carries the slow-PMOS corners by itself, and a slew-rate enhancer that is off at rest and fires on the input stage's error (M18 to M20), pulling the gate of that mirror down so that M14 carries the boost. The load capacitor sets the dominant pole. The whole buffer is drawn in Magic as one cell of 0.027 mm2, and every testbench of the sign-off runs on its extracted netlist.

```
             ibias (200 nA drawn to vss)
                  |
  pd, en --> [control] --on, on_b, act, act_b--> every block
                  |
             [bias_mirror] --vbp----------------------------------------+
                  | vbp                                                 |
  inp, inn --> [input_stage] --x1a, x1b--> [mirror_stage] --x3--> [output_stage] --> out --> CL
                       |                                     ^        ^   ^
                       +--x1a, x1b (M15 gate, M13 body)------+--------+   |
                       +--x1a, x1b--> [slew_enhancer] --g13 (boost)-------+
```

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 0.45 to 0.55 V, also ties every deep n-well |
| vss | ground | substrate and NMOS sources |
| inp | input | non-inverting input, the n-well of M1 |
| inn | input | inverting input, tied to out for the buffer |
| out | output | drives the line and its capacitor |
| ibias | input | the bias source draws 200 nA from it to vss |
| pd | input | power-down, active high |
| en | input | output enable, active high; low is standby, with out high impedance |

| pd | en | Mode | What is on |
|---|---|---|---|
| 1 | x | off | nothing but the nw14 and x3 clamps; out is high impedance up to the output devices' leakage, and the bias source is off too |
| 0 | 0 | standby | bias, input and mirror stages; out is high impedance and the capacitor holds the line |
| 0 | 1 | active | everything; the enhancer acts only while the input error exceeds its trip |

The blocks are hand-written SPICE subcircuits in `cells/`, one a file, with the reason for each size beside the device. `doc/design_notes.rst` keeps the design failures met while sizing, `doc/design_review.rst` the review findings, `doc/measurements.rst` the definitions of the figures and `doc/crossings.rst` the crossing run and `doc/layout.rst` the layout. The Verilog-A model is `models/ataslewbuffer.va`. The testbench `model` (`benches/model.py`, decks in `benches/model/`) extracts its parameters from the drawn buffer at each corner and runs it beside the transistors, and the datasheet describes its terms and how to use it. The layout comes from `layout/ataslewbuffer.tcl`, one Magic script that draws the whole buffer from the kit's device generators.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the modes, the electrical characteristics at every corner (written by `make datasheet-table` from the record of the sign-off run) and the application notes on the load, the rated output current and the standby hold.

The IP has no clocked or synthesised logic. pd and en are static pins decoded by a few transistors in the control block, so there is no OpenROAD flow.

The table below is the one that `signoff run signoff/ataslewbuffer.toml` wrote on the commit that added it, at the five corners tt (0.5 V, 27 C), ss_cold (ss, 0.45 V, 0 C, R and C high), ff_hot (ff, 0.55 V, 70 C, R and C low), sf_cold (sf, 0.45 V, 0 C, high) and fs_hot (fs, 0.55 V, 70 C, low). A status of "met" or "missed" is a figure of the extracted layout (the GDS of `make layout`, capacitance only). "On the schematic" marks the rows that are held to the schematic by design: iq_schematic, and the three project rows on the device probes, because the extraction renumbers the devices. The model rows are figures of the Verilog-A model, whose parameters the testbench model extracts from the drawn buffer at each corner. The whole run, with its two planted faults, took 5 min 46 s on 8 cores. Its last line is SIGNOFF OPEN: two project targets are missed (the margin with 1 uA sourced at sf_cold and the off supply current), each listed in `signoff/pending` with its figure and its attempts in `doc/design_notes.rst`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, on the configured netlist | at most 3 | 2.5042 | uA | tt temp=70 | 1.9717 | 2.5042 | met |
| quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, always on the schematic | at most 3 | 2.4842 | uA | tt temp=70 | 1.9714 | 2.4842 | met on the schematic |
| smaller of the rising and falling 10-90 % slew rates, 200 mVpp unity-gain step at mid-supply, 10 nF | at least 0.5 | 1.0607 | V/ms | sf_cold | 1.0607 | 5.4937 | met |
| magnitude of the unity-gain gain error for inputs from 30 % to 70 % of the supply | at most 1 | 0.94793 | % | fs_hot | 0.30518 | 0.94793 | met |
| input offset from mismatch, mean and 3 sigma, tt, no trim | at least -18, at most 18 | 9.9156 | mV | tt temp=0 vdd=0.45, 3sigma of 30 samples | -4.9706 | 9.9156 | met |
| input-referred noise density at 1 kHz from .noise, tt | at most 1.5 | 0.43004 | uV/rtHz | tt temp=70 vdd=0.45 | 0.35588 | 0.43004 | met |
| phase margin of the unity-gain loop for loads from 4.7 to 22 nF | at least 45 | 70.513 | deg | sf_cold cload=4.7n | 70.513 | 87.478 | met |
| output error 5 ms after a 100 us supply ramp, pd low and en high, 22 nF | at most 20 | 3.9656 | mV | fs_hot | 1.7051 | 3.9656 | met |
| largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF, tt | at most 20 | 2.1301 | mV | tt | 2.1301 | 2.1301 | met |
| largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF | at most 20 | 4.9624 | mV | fs_hot | 2.1301 | 4.9624 | met |
| magnitude of the Verilog-A model's rising-slew error against the transistors, 10 nF | at most 20 | 5.8055 | % | fs_hot | 1.0946 | 5.8055 | met |
| DC power-supply rejection in unity gain, on transistors | at least 30 | 35.605 | dB | ff_hot | 35.605 | 45.895 | met (stretch) |
| THD of the Verilog-A model, 200 mVpp at 500 Hz into 10 nF | at most 1 | 0.3815 | % | ss_cold | 0.035806 | 0.3815 | met (stretch) |
| phase margin with 1 uA sourced steady, the rated load, 4.7 and 22 nF; a project target, not a limit of the specification | at least 45 | 43.715 | deg | sf_cold cload=4.7n | 43.715 | 87.137 | missed |
| phase margin with 1 uA sunk steady, the rated load, 4.7 and 22 nF; a project target, not a limit of the specification | at least 45 | 76.602 | deg | ff_hot cload=4.7n | 76.602 | 87.929 | met |
| M14's own peak current on the rising 200 mV step into 10 nF, schematic; a project target, not a limit of the specification | at least 5 | 7.4527 | uA | sf_cold | 7.4527 | 9.5388 | met on the schematic |
| rest current of the enhancer (M18, M21, M22), mean and 3 sigma, tt, 27 C, schematic; a project target, not a limit of the specification | at most 50 | 23 | nA | tt, 3sigma of 30 samples | 16.285 | 23 | met on the schematic |
| M22's current with 1 uA sourced steady over its rest current, schematic, so the rated load leaves the enhancer at rest; a project target, not a limit of the specification | at most 2 | 1.1893 |  | ss_cold | 1.0026 | 1.1893 | met on the schematic |
| supply current in off, the line held and the input 100 mV from it, tt; a project target, not a limit of the specification | at most 50 | 425.15 | nA | tt | 425.15 | 425.15 | missed |
| excursion of the held 4.7 nF line beyond its value at the wake edge and its settled value; a project target, not a limit of the specification | at most 10 | 9.0863 | mV | ss_cold | 0.038 | 9.0863 | met |

Rows marked as a project target are the project's own and not limits of the specification. `signoff run signoff/ataslewbuffer_layout.toml` passes on the drawn cell (DRC in the kit's KLayout deck and in Magic, LVS, extraction, area 27,140 um2 against a 30,000 um2 target). The crossing run (`make crossings`, `doc/crossings.rst`) judges the same rows at twenty more corners of the specified ranges.

![layout](doc/layout.png)

The split of the budgets over the blocks comes from `make budget` (`python3 budget/budget.py`), which runs one plain deck (`benches/budget.sp`) through `signoff sim` on the schematic at the five corners. Its main figures:

| Budget | Target of the plan | Computed |
|---|---|---|
| positive-feedback factor x of the input stage | near 0.4, under 0.7 | 0.38 to 0.44 |
| open-loop gain A0 at mid-supply | 50 dB | 44.1 dB (fs_hot) to 48.7 dB (sf_cold) |
| M14 alone at sf_cold, 20 and 60 mV of input error | 5 uA | 5.77 and 7.12 uA |
| rising slew at sf_cold, M14 alone and with the boost 3 sigma late | 0.65 V/ms | 0.72 and 1.04 V/ms |
| off supply current at tt, line and input at mid-supply | 50 nA | 437 nA, 421 nA of it through the nw14 clamp and Rw |

A0 falls short of the plan's 50 dB by 1 to 6 dB; the gain-error row still holds at the five corners, with 0.95 % at fs_hot the closest.

## Set-up and use

```
make bench     # every testbench at tt, results in build/bench/results.md
make test      # the extractor tests (pytest)
make layout    # the drawn buffer, build/layout/ataslewbuffer.gds (doc/layout.rst)
make twin      # the schematic copy that the device probes simulate
make budget    # operating points, gain split, slew integration, off lines
make datasheet-table  # the tables of doc/datasheet.md, after make signoff
make plots     # datasheet plots in doc/plots, with their captions in doc/plots/captions.md
make model-table     # doc/model_parameters.md, after make signoff
```

`make signoff` builds the layout and the schematic copy and runs `signoff run signoff/ataslewbuffer.toml`, the project's sign-off, and `make crossings` the once-only crossing run. `signoff run signoff/ataslewbuffer_layout.toml` judges the layout (DRC, LVS, extraction and area) after `make layout`. The project needs the `signoff` command on the PATH, ngspice 45, Magic, Python 3.11 with numpy, pytest and matplotlib, the KLayout Python module for `make layout-png`, and the SKY130 kit under `$PDK_ROOT`. signoff is the judge: only a last line reading SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
