# ataslewbuffer datasheet

ataslewbuffer is a unity-gain buffer for the SKY130 PDK that runs from a 0.45 to 0.55 V energy-harvesting rail over 0 to 70 C. It drives an electrode reference line and its 4.7 to 22 nF decoupling capacitor, rests at 2.12 uA at tt and slews at 1.06 V/ms or faster into 10 nF at the five corners of the sign-off run (`signoff run signoff/ataslewbuffer.toml`, extracted layout). The input pair is bulk-driven and the output stage is class AB, with a bulk-steered pull-up mirror and a slew-rate enhancer that is off at rest. Every transistor is a low-threshold 1.8 V device in subthreshold, and the NMOS devices sit in deep n-well. The IP has no clocked or synthesised logic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 0.45 to 0.55 V, also the bias of every deep n-well |
| vss | ground | substrate and NMOS sources |
| inp | input | non-inverting input |
| inn | input | inverting input, tied to out for unity gain |
| out | output | drives the line and its capacitor |
| ibias | input | a 200 nA bias current is drawn from it to vss |
| pd | input | power-down, active high, static |
| en | input | output enable, active high, static |

## Modes

The supply currents are those of the sign-off run at tt, 0.5 V and 27 C, on the extracted layout. In standby and off the line is held at mid-supply and the input sits 100 mV above or below it, and the larger of the two currents is given. The 200 nA drawn from ibias is part of the active and standby currents.

| pd | en | Mode | What is on | Supply current at tt |
|---|---|---|---|---|
| 0 | 1 | active | every block, with the enhancer acting only while the input error exceeds its trip | 2.12 uA (iq), 1.97 to 2.50 uA over 0 to 70 C |
| 0 | 0 | standby | bias, input and mirror stages, with out high impedance | 2.33 uA (standby_ua) |
| 1 | x | off | the nw14 and x3 clamps alone, with out high impedance and the bias source off | 425 nA (off_supply_na) |

At the hot corners of the same run the standby current rises to 3.81 uA (ff_hot) and 7.59 uA (fs_hot), and the off current to 2.33 and 6.83 uA. Only the active current at tt is bounded by the specification (3 uA).

## Electrical characteristics

<!-- table: written by doc/datasheet_table.py from build/signoff/ataslewbuffer (make datasheet-table); edit the script, not the table -->

Every figure comes from `signoff run signoff/ataslewbuffer.toml`, read from its record (`spec/values.csv`) and from the logs of the function and loop_gain runs. The netlist is the extracted layout of `make layout`, capacitance only, except the rows held on the schematic copy. Min and Max are taken over the corners tt, ss_cold, ff_hot, sf_cold, fs_hot and over every temperature, supply or mismatch bound that the condition names. Typ is the tt run at 27 C, 0.5 V and the load named, and the mean for a mean and 3 sigma row.

| Quantity | Condition | Min | Typ (tt) | Max | Unit | Limit | Netlist |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Quiescent supply current | active, tt, 0.5 V, 0 to 70 C | 1.97 | 2.12 | 2.50 | uA | at most 3 | extracted, C only |
| Quiescent supply current | active, tt, 0.5 V, 0 to 70 C | 1.97 | 2.12 | 2.48 | uA | at most 3 | schematic |
| Slew rate, smaller of rise and fall | 200 mVpp step at mid-supply, 10 nF | 1.06 | 1.70 | 5.49 | V/ms | at least 0.5 | extracted, C only |
| Gain error, magnitude | input 30 to 70 % of vdd | 0.305 | 0.562 | 0.948 | % | at most 1 | extracted, C only |
| Input offset, mean and 3 sigma | mismatch, 30 samples, tt, 0.45 and 0.55 V, 0 to 70 C | -4.97 | no run at vdd=0.5 | 9.92 | mV | -18 to 18 | extracted, C only |
| Input noise density | 1 kHz, tt, 0.45 to 0.55 V, 0 to 70 C | 0.356 | 0.389 | 0.430 | uV/rtHz | at most 1.5 | extracted, C only |
| Phase margin | no load current, 4.7 nF | 70.5 | 71.4 | 76.8 | deg | at least 45 | extracted, C only |
| Phase margin | no load current, 10 nF | 80.3 | 80.8 | 83.8 | deg | at least 45 | extracted, C only |
| Phase margin | no load current, 22 nF | 85.7 | 85.9 | 87.5 | deg | at least 45 | extracted, C only |
| Output error after start-up | 5 ms after a 100 us supply ramp, 22 nF | 1.71 | 1.71 | 3.97 | mV | at most 20 | extracted, C only |
| Settled tracking error | steps over 30 to 70 % of vdd, 10 nF, tt | 2.13 | 2.13 | 2.13 | mV | at most 20 | extracted, C only |
| Settled tracking error | steps over 30 to 70 % of vdd, 10 nF | 2.13 | 2.13 | 4.96 | mV | at most 20 | extracted, C only |
| Rising-slew error of the model | Verilog-A model against transistors, 10 nF | 1.09 | 1.90 | 5.81 | % | at most 20 | model |
| DC power-supply rejection | unity gain | 35.6 | 43.1 | 45.9 | dB | at least 30, stretch | extracted, C only |
| THD of the model | 200 mVpp at 500 Hz, 10 nF | 0.0358 | 0.0989 | 0.382 | % | at most 1, stretch | model |
| Phase margin | 1 uA sourced, 4.7 nF | 43.7 | 55.7 | 75.5 | deg | at least 45, project target | extracted, C only |
| Phase margin | 1 uA sourced, 22 nF | 72.4 | 80.1 | 87.1 | deg | at least 45, project target | extracted, C only |
| Phase margin | 1 uA sunk, 4.7 nF | 76.6 | 76.7 | 79.0 | deg | at least 45, project target | extracted, C only |
| Phase margin | 1 uA sunk, 22 nF | 87.3 | 87.3 | 87.9 | deg | at least 45, project target | extracted, C only |
| Peak current of M14 | rising 200 mV step, 10 nF, ss_cold and sf_cold | 7.45 | no tt run | 9.54 | uA | at least 5, project target | schematic |
| Rest current of the enhancer, mean and 3 sigma | mismatch, 30 samples, tt, 27 C | 16.3 | 19.6 | 23.0 | nA | at most 50, project target | schematic |
| Enhancer current, 1 uA sourced over rest | M22 | 1.00 | 1.11 | 1.19 | - | at most 2, project target | schematic |
| Supply current in off | line held, input 100 mV from it, tt | 425 | 425 | 425 | nA | at most 50, project target | extracted, C only |
| Wake glitch | held 4.7 nF line | 0.0380 | 8.34 | 9.09 | mV | at most 10, project target | extracted, C only |
| Supply current in standby | line held, input 100 mV from it | 1.70 | 2.33 | 7.59 | uA | printed only | extracted, C only |
| Supply current in off | line held, input 100 mV from it | 11.2 | 425 | 6830 | nA | printed only | extracted, C only |
| Standby droop | 4.7 nF, input on the line, first 2 ms | -270 | 8.60 | 8.60 | mV | printed only | extracted, C only |
| Output current in standby | line held, input 100 mV above | 0.345 | 4.28 | 1755 | nA | printed only | extracted, C only |
| Output current in standby | line held, input 100 mV below | 0.307 | 4.24 | 1751 | nA | printed only | extracted, C only |
| Output current in off | line held, input 100 mV above | 0.348 | 4.29 | 1755 | nA | printed only | extracted, C only |
| Output current in off | line held, input 100 mV below | 0.348 | 4.29 | 1754 | nA | printed only | extracted, C only |
| Phase margin | 1 uA sourced, 10 nF | 58.2 | 69.9 | 83.1 | deg | printed only | extracted, C only |
| Phase margin | 1 uA sunk, 10 nF | 83.7 | 83.7 | 84.9 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sourced, 4.7 nF | 16.2 | 17.7 | 72.0 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sourced, 10 nF | 20.5 | 23.0 | 81.1 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sourced, 22 nF | 27.6 | 31.6 | 86.1 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sunk, 4.7 nF | 79.0 | 80.3 | 82.2 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sunk, 10 nF | 85.1 | 85.6 | 86.6 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sunk, 22 nF | 88.1 | 88.3 | 88.8 | deg | printed only | extracted, C only |

<!-- end of table -->

A limit without a qualifier is the specification's. Rows marked "project target" are our own targets and not limits of the specification, "stretch" rows gate nothing, and "printed only" lines are figures that the testbenches print beside the rows and that nothing judges.

### Missed targets

These are missed and stand in `signoff/pending`, with the attempts in `doc/design_notes.rst`:

- Phase margin with 1 uA sourced, a project target of at least 45 degrees, is 43.7 degrees at sf_cold with 4.7 nF (sign-off run, extracted). The next lowest corner is ss_cold at 47.3 degrees.
- Supply current in off, a project target of at most 50 nA at tt, is 425 nA (sign-off run, extracted). It is vdd across Rw (about 1 Mohm) between the nw14 and x3 clamps, which must both hold in off to keep the output high impedance.

The crossing run (`signoff run crossings/ataslewbuffer_crossings.toml --only spec`, from `make crossings`, recorded in `doc/crossings.rst`) misses two more on the extracted layout:

- Gain error is 1.018 % at ff, 0.45 V and 70 C, against the specification's 1 %. Every other crossing is at most 1.00 %.
- The wake glitch is 14.1 mV at fs, 0.55 V and 0 C, against the project's 10 mV, and 10.3 to 12.1 mV at four other cold crossings.

## Application notes

### Load

The buffer is specified for a decoupling capacitor of 4.7 to 22 nF on out, and the phase margin rows are run at 4.7, 10 and 22 nF. The capacitor sets the dominant pole, so the smallest capacitor gives the least margin (70.5 degrees at sf_cold in the sign-off run). Every testbench models the capacitor with an ESR of 0.1 ohm and puts the electrode's 10 Mohm leakage across the line. No other ESR was simulated, so a capacitor with a larger ESR must be checked with its own value before use.

### Steady output current

The rated steady load is 1 uA, sourced or sunk. The loop_gain testbench repeats the phase margin with a steady current drawn from or fed into out (sign-off run, extracted):

- 1 uA sunk leaves at least 76.6 degrees at every corner and load.
- 1 uA sourced leaves 47.3 degrees or more at every corner except sf_cold with 4.7 nF, where the margin is 43.7 degrees (the missed target above). With 10 nF the lowest is 58.2 degrees.

The 3 uA figures are printed only and are not rated. With 3 uA sourced the margin falls to 16.2 degrees at ss_cold with 4.7 nF and to 27.6 degrees with 22 nF, while 3 uA sunk keeps at least 79.0 degrees. A load that sources more than 1 uA from the buffer must not be used.

### Standby hold

In standby the output is high impedance and the capacitor holds the line, while the bias, input and mirror stages stay on, so that the buffer can wake without a start-up. The function testbench holds a line at mid-supply, puts the input 100 mV above and then below it, and prints the current that the buffer drives into the line in standby and in off (positive upwards). The hold times below are computed from those printed currents as t = C x 10 mV / I, for a 10 nF line and the larger current of the two input cases, and were not simulated as such. They leave out the electrode's own leakage, which the fixture's 10 Mohm makes about 25 nA at mid-supply of 0.5 V.

The last column is the change of the 4.7 nF line over the first 2 ms of standby that the same testbench measured with the input on the line and the electrode's 10 Mohm in place (positive when the line falls).

<!-- hold: written by doc/datasheet_table.py from build/signoff/ataslewbuffer (make datasheet-table); edit the script, not the table -->

| Corner | Standby leakage (nA) | Standby hold (ms) | Off leakage (nA) | Off hold (ms) | Standby droop, 4.7 nF, 2 ms (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 4.28 | 23.4 | 4.29 | 23.3 | 8.60 |
| ss_cold | 1.38 | 72.7 | 1.38 | 72.4 | 5.33 |
| ff_hot | 471 | 0.212 | 471 | 0.212 | -170 |
| sf_cold | 0.345 | 290 | 0.348 | 287 | 2.55 |
| fs_hot | 1755 | 0.0570 | 1755 | 0.0570 | -270 |

<!-- end of hold -->

At tt and the cold corners the buffer's own current is 0.3 to 4.3 nA and the line holds for 23 to 290 ms. The measured droop does not follow from these currents, because the input sits on the line and the electrode's 10 Mohm is in place. At ff_hot and fs_hot the output is not high impedance in practice: the buffer drives 0.47 and 1.76 uA into the line in standby and in off, and the 4.7 nF line rose by 170 and 270 mV in 2 ms. At those corners standby holds the line within 10 mV for 0.21 ms (ff_hot) and 0.057 ms (fs_hot) only.

## Verilog-A model

`models/ataslewbuffer.va` is a behavioural model of the buffer for OpenVAF, with the same eight pins. It contains only continuous-time terms:

| Term | Parameters | Stands for |
|---|---|---|
| input error with offset | vos0, vos1, vos2 | the systematic offset and its change with the output level, which carries the gain error and the THD |
| second pole | fp2 | the mirror and gate nodes, as a pole on the input error |
| pull-up | gm, ipu, kpu | ipu tanh((gm e + kpu e^2)/ipu), where kpu is the enhancer's boost growing with the error e |
| pull-down | gm, ipd, kpd | the same form, where kpd is the class-AB growth of M17's current |
| output resistance | rout | open-loop output resistance about mid-supply |
| supply | iq, istb, ioff, rbias | supply current of each mode, less the bias pin's current, and the bias pin as a resistor to vdd |
| leakage | ileak_stb, ileak_off | the current the output drives into a released line in standby and off |

The pd and en pins are decoded with smooth thresholds at half the supply, so they must be static.

The testbench `model` (`benches/model.py`) makes a parameter set at each corner from runs of the drawn buffer's extracted netlist: a sweep of the output current against the input error with the output held, the closed-loop transfer over 30 to 70 % of the supply, the transadmittance and output conductance at the rest point, and the supply and leakage currents of each mode. It then runs the model and the transistors side by side. The sets of the last sign-off run are in [model_parameters.md](model_parameters.md), written by `make model-table`.

<!-- model: figures typed from the run signoff run signoff/ataslewbuffer.toml, testbench model, extracted layout -->

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| rising slew, transistors (V/ms) | 1.70 | 1.60 | 2.22 | 1.06 | 5.84 |
| rising slew, model (V/ms) | 1.74 | 1.62 | 2.26 | 1.09 | 5.50 |
| rising-slew error (%) | 1.9 | 1.1 | 2.1 | 3.2 | 5.8 |
| falling slew, transistors (V/ms) | 2.07 | 1.61 | 3.42 | 1.72 | 5.49 |
| falling slew, model (V/ms) | 2.88 | 1.94 | 4.08 | 2.04 | 6.04 |
| unity-gain frequency, transistors / model, 10 nF (kHz) | 3.71 / 3.72 | 3.03 / 3.05 | 5.55 / 5.66 | 3.32 / 3.33 | 9.06 / 9.45 |
| phase margin, transistors / model, 10 nF (deg) | 80.8 / 80.2 | 81.8 / 81.2 | 82.7 / 81.1 | 80.3 / 79.7 | 83.8 / 81.9 |
| supply current at rest, transistors / model (uA) | 2.12 / 2.12 | 1.73 / 1.73 | 4.75 / 4.76 | 1.71 / 1.72 | 9.32 / 9.34 |
| THD of the model, 200 mVpp, 500 Hz, 10 nF (%) | 0.099 | 0.38 | 0.063 | 0.053 | 0.036 |

The rising slew, which the specification holds the model to, is within 6 % at every corner. The model's falling edge is 10 to 39 % faster than the transistors'. The model takes its pull-down from the DC sweep, while on a falling edge the gate of M17 cannot follow the error at once, so a falling edge that the model gives must be taken as optimistic. The THD of 0.38 % at ss_cold misses our own target of 0.3 %, while it is within the specification's 1 %.

To use the model in an ngspice deck, compile it and load it before the netlist is read, then take one corner's `.model` card from the run folder of that corner (`model_parameters.spice`, or the table in model_parameters.md):

```
openvaf models/ataslewbuffer.va -o ataslewbuffer.osdi
```

```
.model ataslewbuffer_model ataslewbuffer_va gm=2.3708e-04 vos0=-1.8198e-03 ...
NBUF vdd 0 inp out out ibias pd en ataslewbuffer_model
.control
pre_osdi ataslewbuffer.osdi
.endc
```

The instance needs the same bias current from ibias as the buffer (200 nA to vss).

## Plots

- [Step response](plots/step.png): the 200 mVpp unity-gain step into 10 nF, rising and falling edges.
- [Loop gain](plots/loop_gain.png): gain and phase of the unity-gain loop at 4.7, 10 and 22 nF.
- [Gain error](plots/gain_error.png): output against input over 30 to 70 % of the supply.
- [Noise](plots/noise.png): input-referred noise density from .noise at tt.
- [Model step](plots/model_step.png): the rising step of the Verilog-A model against the transistors, 10 nF.
- [Layout](layout.png): the drawn buffer, 27,140 um2, from `make layout-png`.
