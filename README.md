# ataslewbuffer

ataslewbuffer is a 0.5 V bulk-driven class-AB unity-gain buffer for SKY130. It drives an electrode reference line and its 4.7 to 22 nF decoupling capacitor from an energy-harvesting rail of 0.45 to 0.55 V, over 0 to 70 C, slews at least 0.5 V/ms into 10 nF and rests at no more than 3 uA. Every device is a pfet_01v8_lvt or an nfet_01v8_lvt in deep n-well, so the NMOS bodies are free nodes and every device runs in subthreshold.

The inputs drive the n-wells of a tail-less PMOS pair, so no threshold stands between the rails and the input range. The weak edge, the rising one, gets two helpers: a pull-up mirror whose thresholds are steered through the bodies (M13 M14), which carries the slow-PMOS corners by itself, and a slew-rate enhancer that is off at rest and fires on the input stage's error (M18 to M20), pulling the gate of that mirror down so that M14 carries the boost. The bias mirror holds the pair's current independent of the input level: a drain servo keeps its reference device saturated at the fast hot corners, and copies of an off PMOS's leakage lift its current above the pair's floor there. The load capacitor sets the dominant pole. The whole buffer is drawn in Magic as one cell of 0.028 mm2, and every testbench of the sign-off runs on its extracted netlist.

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

The table below is the one that `signoff run signoff/ataslewbuffer.toml` wrote on the commit that added it, at the five corners tt (0.5 V, 27 C), ss_cold (ss, 0.45 V, 0 C, R and C high), ff_hot (ff, 0.55 V, 70 C, R and C low), sf_cold (sf, 0.45 V, 0 C, high) and fs_hot (fs, 0.55 V, 70 C, low). A status of "met" or "missed" is a figure of the extracted layout (the GDS of `make layout`, capacitance only). "On the schematic" marks the rows that are held to the schematic by design: iq_schematic, and the four project rows on the device probes (pair_spread, pullup_m14, enhancer_rest, enhancer_load), because the extraction renumbers the devices. The model rows are figures of the Verilog-A model, whose parameters the testbench model extracts from the drawn buffer at each corner. The whole run, with its two planted faults, took 29 min on 8 cores while a model run at five crossings shared them (1011 s for the rows, 708 s for the faults). Its last line is SIGNOFF OPEN: three project targets are missed (THD on the transistors at tt, ss_cold and sf_cold, the open-loop gain at mid-supply at tt by 0.14 dB, and the off supply current), each listed in `signoff/pending` with its figure and its attempts in `doc/design_notes.rst`. The stretch row on the model's THD reads 1.69 % at sf_cold, missed (stretch): the model now carries the transistors' distortion (model_thd_agreement), and `signoff/pending` lists it as project:thd_model_stretch. The gain-error row reads the error at every input of the window: the worst of the whole-window fit and of every fit over 10 % of vdd, in the worse sweep direction.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, on the configured netlist | at most 3 | 2.8832 | uA | tt temp=70 | 1.9269 | 2.8832 | met |
| quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, always on the schematic | at most 3 | 2.8642 | uA | tt temp=70 | 1.9269 | 2.8642 | met on the schematic |
| smaller of the rising and falling 10-90 % slew rates, 200 mVpp unity-gain step at mid-supply, 10 nF | at least 0.5 | 1.0126 | V/ms | sf_cold | 1.0126 | 9.5155 | met |
| magnitude of the unity-gain gain error for inputs from 30 % to 70 % of the supply | at most 1 | 0.39176 | % | fs_hot | 0.19797 | 0.39176 | met |
| input offset from mismatch, mean and 3 sigma, tt, no trim | at least -18, at most 18 | 8.3976 | mV | tt temp=0 vdd=0.45, 3sigma of 30 samples | -6.1912 | 8.3976 | met |
| input-referred noise density at 1 kHz from .noise, tt | at most 1.5 | 0.38996 | uV/rtHz | tt temp=27 vdd=0.45 | 0.34924 | 0.38996 | met |
| phase margin of the unity-gain loop for loads from 4.7 to 22 nF | at least 45 | 59.389 | deg | fs_hot cload=4.7n | 59.389 | 82.543 | met |
| output error 5 ms after a 100 us supply ramp, pd low and en high, 22 nF | at most 20 | 2.5331 | mV | sf_cold | 0.8761 | 2.5331 | met |
| largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF, tt | at most 20 | 1.3511 | mV | tt | 1.3511 | 1.3511 | met |
| largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF | at most 20 | 2.6155 | mV | sf_cold | 1.1207 | 2.6155 | met |
| magnitude of the Verilog-A model's rising-slew error against the transistors, 10 nF | at most 20 | 4.4455 | % | fs_hot | 0.046752 | 4.4455 | met |
| DC power-supply rejection in unity gain, on transistors | at least 30 | 36.465 | dB | sf_cold | 36.465 | 80.97 | met (stretch) |
| THD of the Verilog-A model, 200 mVpp at 500 Hz into 10 nF | at most 1 | 1.6878 | % | sf_cold | 0.058036 | 1.6878 | missed (stretch) |
| phase margin with 1 uA sourced steady, the rated load, 4.7 and 22 nF; a project target, not a limit of the specification | at least 45 | 46.05 | deg | sf_cold cload=4.7n | 46.05 | 79.471 | met |
| phase margin with 1 uA sunk steady, the rated load, 4.7 and 22 nF; a project target, not a limit of the specification | at least 45 | 60.425 | deg | fs_hot cload=4.7n | 60.425 | 85.178 | met |
| least phase margin of the unity-gain loop with the input at 30, 50 and 70 % of the supply, 4.7 to 22 nF; the specification's limit, which its row reads at mid-supply, held over the input window as a project target | at least 45 | 58.729 | deg | fs_hot cload=4.7n | 58.729 | 82.405 | met |
| open-loop gain of the buffer at mid-supply input, read from the unity-gain loop at 1 Hz; the loop gain that the gain error budget needs, a project target, not a limit of the specification | at least 50 | 49.862 | dB | tt cload=10n | 49.862 | 50.933 | missed |
| smaller open-loop gain of the buffer with the input at 30 and 70 % of the supply; a project target, not a limit of the specification | at least 46 | 47.204 | dB | ss_cold cload=10n | 47.204 | 47.538 | met |
| spread of the input pair's current with the input at 30, 50 and 70 % of the supply, over the smallest, schematic; a project target, not a limit of the specification | at most 10 | 4.5808 | % | fs_hot | 2.4261 | 4.5808 | met on the schematic |
| \|Vgs\| of the bias reference MR at mid-supply input, mean and 3 sigma, where the leakage floor sets its current; a project target, not a limit of the specification | at least 0 | 43.346 | mV | fs_hot vdd=0.45, 3sigma of 30 samples | 43.346 | 93.299 | met |
| overshoot of the pair's gate voltage after a 20 % step of the bias current with 20 pF on the pin, the stability of the bias servo; a project target, not a limit of the specification | at most 25 | 17.199 | % | fs_hot | 0.4949 | 17.199 | met |
| largest gap between the up and down sweeps of the gain-error transfer over the window, so the positive feedback of the input stage stays short of a latch; a project target, not a limit of the specification | at most 0.5 | 2.08e-05 | mV | tt | 1.76e-06 | 2.08e-05 | met |
| M14's peak current on the rising 200 mV step into 10 nF, the boost through its gate included, schematic; a project target, not a limit of the specification | at least 5 | 11.283 | uA | sf_cold | 11.283 | 21.547 | met on the schematic |
| rest current of the enhancer (M18 and the leakage of M20), mean and 3 sigma, tt, 27 C, schematic; a project target, not a limit of the specification | at most 50 | 12.862 | nA | tt, 3sigma of 30 samples | 9.5161 | 12.862 | met on the schematic |
| M20's current with 1 uA sourced steady over its rest current, schematic, so the rated load leaves the enhancer at rest; a project target, not a limit of the specification | at most 2 | 1.1508 |  | ss_cold | 1.0192 | 1.1508 | met on the schematic |
| supply current in off, the line held and the input 100 mV from it, tt; a project target, not a limit of the specification | at most 50 | 420.38 | nA | tt | 420.38 | 420.38 | missed |
| excursion of the held 4.7 nF line beyond its value at the wake edge and its settled value; a project target, not a limit of the specification | at most 10 | 9.6872 | mV | ss_cold | 2.3102 | 9.6872 | met |
| largest quiescent supply current with the input at 30, 50 and 70 % of the supply, 0.5 V, tt, 0 to 70 C; the specification's limit, which its row reads at mid-supply, held over the input window as a project target | at most 3 | 2.9356 | uA | tt temp=70 | 1.9867 | 2.9356 | met |
| largest settled tracking error over input steps across 30 % to 70 % of the supply, 10 nF, at 0 and 70 C at every corner; the main function at both ends of the temperature range, a project target beside the specification's row | at most 20 | 2.6391 | mV | ss_cold temp=70 | 0.73389 | 2.6391 | met |
| input offset from mismatch, mean and 3 sigma, tt, no trim, at 0.5 V, 0 to 70 C; the specification's offset limit at the nominal supply, which the specification's row runs at 0.45 and 0.55 V, a project target | at least -18, at most 18 | 7.7324 | mV | tt temp=0 vdd=0.5, 3sigma of 30 samples | -6.0043 | 7.7324 | met |
| THD of the transistors, 200 mVpp at 500 Hz through 100 kohm into 10 nF; the specification's stretch limit, which it sets on the model, held on the transistors as a project target | at most 1 | 1.502 | % | sf_cold | 0.040912 | 1.502 | missed |
| magnitude of the Verilog-A model's falling-slew error against the transistors, 200 mV step at mid-supply, 10 nF; a project target, not a limit of the specification | at most 20 | 5.9557 | % | tt | 1.2832 | 5.9557 | met |
| largest magnitude of the Verilog-A model's rising and falling slew errors against the transistors at 4.7 and 22 nF; a project target, not a limit of the specification | at most 20 | 9.6677 | % | fs_hot | 3.9698 | 9.6677 | met |
| \|THD of the model - THD of the transistors\| over 25 % of the transistors' THD, or over 0.1 % where theirs is under 0.4 %, 200 mVpp at 500 Hz through 100 kohm into 10 nF; a project target, not a limit of the specification | at most 1 | 0.54004 |  | ff_hot | 0.17123 | 0.54004 | met |

Rows marked as a project target are the project's own and not limits of the specification. `signoff run signoff/ataslewbuffer_layout.toml` passes on the drawn cell (DRC in the kit's KLayout deck and in Magic, LVS, extraction, the LEF abstract, area 27,939 um2 against a 30,000 um2 target). The crossing run (`make crossings`, `doc/crossings.rst`) judges the same rows at twenty more corners of the specified ranges. What it misses is listed in `signoff/pending`, with the figures in `doc/crossings.rst`.

![layout](doc/layout.png)

The split of the budgets over the blocks comes from `make budget` (`python3 budget/budget.py`), which runs one plain deck (`benches/budget.sp`) through `signoff sim` on the schematic at the five corners. Its main figures:

| Budget | Target of the plan | Computed |
|---|---|---|
| pair current per side over 30 to 70 % input | within 10 % | 2.4 % (tt) to 4.5 % (fs_hot); 1486 to 1422 nA at fs_hot |
| positive-feedback factor x of the input stage | 0.6 to 0.75, under 0.8 | 0.47 to 0.60 |
| open-loop gain A0 at mid-supply, and at 70 % input | 50 and 46 dB | 49.7 dB (tt) to 50.3 dB (fs_hot); 46.9 to 47.1 dB at 70 % |
| lowest x3 or nw14 stage corner over the highest unity-gain frequency, 4.7 nF | 4 | 0.8 (fs_hot) to 1.7 (tt) |
| M14 at sf_cold, 20 and 60 mV of input error | 5 uA | 5.91 and 5.05 uA |
| rising slew at sf_cold, M14 alone and with the boost 3 sigma late | 0.65 V/ms | 0.48 and 0.99 V/ms |
| off supply current at tt, line and input at mid-supply | 50 nA | 432 nA, 421 nA of it through the nw14 clamp and Rw |

The gain-error split at fs, 0.45 V, 70 C now shows 1/A0 as the main term (-0.46 to -0.62 % per window) with a level-dependent offset of only +0.09 to +0.11 %, against -1.26 and -0.83 % before the bias change, so the slope error there is at most 0.53 % on the schematic. A0 at mid-supply stays 0.3 dB under the plan's 50 dB at tt (open loop in the budget deck, schematic; the a0_mid row reads 49.86 dB extracted), and the x3 and nw14 stages sit closer to the unity-gain frequency than the plan's fourfold spacing, while the phase margin over the window stays at 58.7 degrees or more (pm_window, extracted). M14 alone misses the plan's 0.65 V/ms at sf_cold in this budget, and the slew row reads 1.01 V/ms there with the boost.

## Set-up and use

```
make bench     # every testbench at tt, results in build/bench/results.md
make test      # the extractor tests (pytest)
make layout    # the drawn buffer, build/layout/ataslewbuffer.gds (doc/layout.rst)
make twin      # the schematic copy that the device probes simulate
make budget    # operating points, gain split, slew integration, off lines
make datasheet-table  # the tables of doc/datasheet.md, after make signoff
make plots     # datasheet plots in doc/plots, with their captions in doc/plots/captions.md
make model-table     # doc/model_parameters.md and the model validity table, after make signoff
make views     # the layout, then the symbol, Verilog stub and LEF against the subcircuit's ports
```

`make signoff` builds the layout and the schematic copy and runs `signoff run signoff/ataslewbuffer.toml`, the project's sign-off, and `make crossings` the once-only crossing run. `signoff run signoff/ataslewbuffer_layout.toml` judges the layout (DRC, LVS, extraction, LEF abstract and area) after `make layout`. The project needs the `signoff` command on the PATH, ngspice 45, Magic, Python 3.11 with numpy, pytest and matplotlib, the KLayout Python module for `make layout-png`, and the SKY130 kit under `$PDK_ROOT`. signoff is the judge: only a last line reading SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Views

A design that places the buffer takes the views below. The committed ones are sources, and the generated ones are written into `build/` by the command beside them. `make views` builds the layout and then checks the symbol, the Verilog stub and the LEF abstract against the ports of `cells/ataslewbuffer.spice` (`tests/test_views.py`).

| View | File | Committed or generated |
|---|---|---|
| schematic | `cells/ataslewbuffer.spice` and the six block files beside it | committed source |
| symbol (xschem) | `views/ataslewbuffer.sym` | committed source |
| layout (GDS) | `build/layout/ataslewbuffer.gds` | generated by `make layout` from `layout/ataslewbuffer.tcl` |
| LEF abstract | `build/layout/ataslewbuffer.lef` | generated by `make layout` from `layout/ataslewbuffer.tcl` |
| extracted netlist, capacitance only | `build/extracted/ataslewbuffer.spice` | generated by `signoff extract signoff/ataslewbuffer_layout.toml ataslewbuffer` after `make layout` |
| Verilog stub | `views/ataslewbuffer.v` | committed source |
| Verilog-A model | `models/ataslewbuffer.va`, with its parameter sets at the five corners in `doc/model_parameters.md` and its validity table in the datasheet | committed source; the parameter and validity tables are generated by `make model-table` after `make signoff` |
| datasheet | `doc/datasheet.md` | committed; its tables are generated by `make datasheet-table` after `make signoff` |

Every view keeps the port order of the subcircuit: vdd, vss, inp, inn, out, ibias, pd, en.

- The symbol netlists an instance as a subcircuit call in that order. xschem does not descend into it, because the symbol's `spice_sym_def` writes only a comment in place of the definition, so the simulation deck must include the seven files of `cells/` or the extracted netlist. Without that attribute xschem would write an empty `ataslewbuffer` subcircuit, which hides the real one.
- The LEF abstract is a CLASS BLOCK of 182.49 x 153.10 um. Each pin is the labelled metal3 track of its port, with its direction and its use (POWER for vdd, GROUND for vss, SIGNAL for pd and en, ANALOG for the rest). Everything else is obstruction, the other metal of the port nets included. The tracks lie inside the cell, and metal3 and metal4 obstruction closes most of them in, so the buffer is wired to its pins by hand and not by a router. The lef check of `signoff run signoff/ataslewbuffer_layout.toml` judges the abstract against the GDS.
- The Verilog stub is an empty module marked as a blackbox, with vdd and vss as inout ports.
