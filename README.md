# ataslewbuffer

ataslewbuffer is a 0.5 V bulk-driven class-AB unity-gain buffer for SKY130. It drives an electrode reference line and its 4.7 to 22 nF decoupling capacitor from an energy-harvesting rail of 0.45 to 0.55 V, over 0 to 70 C, slews at least 0.5 V/ms into 10 nF and rests at no more than 3 uA. Every device is a pfet_01v8_lvt or an nfet_01v8_lvt in deep n-well, so the NMOS bodies are free nodes and every device runs in subthreshold.

The inputs drive the n-wells of a tail-less PMOS pair, so no threshold stands between the rails and the input range. The weak edge, the rising one, gets two helpers: a pull-up mirror whose thresholds are steered through the bodies (M13 M14), and a slew-rate enhancer that is off at rest (M18 to M22). The load capacitor sets the dominant pole.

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
                       +--x1b, x3--> [slew_enhancer] (pull-up boost) -----+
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

The blocks are hand-written SPICE subcircuits in `cells/`, one a file, with the reason for each size beside the device. `doc/design_notes.rst` keeps the design failures met while sizing, `doc/design_review.rst` the review findings, `doc/measurements.rst` the definitions of the figures and `doc/crossings.rst` the crossing run.

## Results

Every figure below is from the schematic (`cells/*.spice` with estimated wire loads); nothing is drawn yet, so there is no extracted figure. The table is the one that `signoff run signoff/ataslewbuffer.toml` wrote at the corners tt (0.5 V, 27 C), ss_cold (ss, 0.45 V, 0 C, R and C high) and ff_hot (ff, 0.55 V, 70 C, R and C low). The whole run took 16 s on 8 cores. Its last line is SIGNOFF OPEN: the Verilog-A model, its rows and the layout are not built yet, and they stand in `signoff/pending` together with two gain-error misses at crossings outside the three corners (`doc/crossings.rst`) and two findings of the design review (a steady sourcing load of 1 uA or more makes the loop oscillate, and the held line rises in standby at ff_hot).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, on the configured netlist | at most 3 | 1.8898 | uA | tt temp=70 | 1.4752 | 1.8898 | met on the schematic |
| quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, always on the schematic | at most 3 | 1.8898 | uA | tt temp=70 | 1.4752 | 1.8898 | met on the schematic |
| smaller of the rising and falling 10-90 % slew rates, 200 mVpp unity-gain step at mid-supply, 10 nF | at least 0.5 | 0.85926 | V/ms | ss_cold | 0.85926 | 2.2717 | met on the schematic |
| magnitude of the unity-gain gain error for inputs from 30 % to 70 % of the supply | at most 1 | 0.65135 | % | ff_hot | 0.15933 | 0.65135 | met on the schematic |
| input offset from mismatch, mean and 3 sigma, tt, no trim | at least -18, at most 18 | 9.5346 | mV | tt temp=0 vdd=0.45, 3sigma of 30 samples | -4.9861 | 9.5346 | met on the schematic |
| input-referred noise density at 1 kHz from .noise, tt | at most 1.5 | 0.44108 | uV/rtHz | tt temp=70 vdd=0.45 | 0.3647 | 0.44108 | met on the schematic |
| phase margin of the unity-gain loop for loads from 4.7 to 22 nF | at least 45 | 69.501 | deg | ss_cold cload=4.7n | 69.501 | 88.399 | met on the schematic |
| output error 5 ms after a 100 us supply ramp, pd low and en high, 22 nF | at most 20 | 4.2986 | mV | ss_cold | 1.9026 | 4.2986 | met on the schematic |
| largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF, tt | at most 20 | 2.1552 | mV | tt | 2.1552 | 2.1552 | met on the schematic |
| largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF | at most 20 | 4.3297 | mV | ss_cold | 2.1552 | 4.3297 | met on the schematic |
| magnitude of the Verilog-A model's rising-slew error against the transistors, 10 nF | at most 20 |  | % |  |  |  | not measured |
| DC power-supply rejection in unity gain, on transistors | at least 30 | 32.484 | dB | ss_cold | 32.484 | 43.205 | met on the schematic (stretch) |
| THD of the Verilog-A model, 200 mVpp at 500 Hz into 10 nF | at most 1 |  | % |  |  |  | not measured (stretch) |

The split of the budgets over the blocks comes from `make budget` (`python3 budget/budget.py`), on the schematic:

| Budget | Allotted | Computed at tt |
|---|---|---|
| offset sigma, all blocks (mV) | 3.9 | 2.85 by equation, 2.70 by stepping each device |
| offset sigma of M1 M2 (mV) | 2.8 | 2.20 |
| noise at 1 kHz, all blocks (uV/rtHz) | 1.19 | 0.40 |
| loop transconductance Gm at 10 nF (uS) | 68.7 for 0.5 V/ms | 186 (159 at ss_cold) |
| peak pull-up, M14 + M22 (uA) | 5 | 15.0 (9.6 at ss_cold) |

## Set-up and use

```
make bench     # every testbench at tt, results in build/bench/results.md
make test      # the extractor tests (pytest)
make layout    # the drawn buffer, build/layout/ataslewbuffer.gds (doc/layout.rst)
```

`make signoff` runs `signoff run signoff/ataslewbuffer.toml`, the project's sign-off, and `make crossings` the once-only crossing run. `signoff run signoff/ataslewbuffer_layout.toml` judges the layout (DRC, LVS, extraction and area) after `make layout`. The project needs the `signoff` command on the PATH, ngspice 45, Magic, Python 3.11 with numpy and pytest, the KLayout Python module for `make layout-png`, and the SKY130 kit under `$PDK_ROOT`. signoff is the judge: only a last line reading SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
