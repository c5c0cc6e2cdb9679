# ataslewbuffer datasheet

ataslewbuffer is a unity-gain buffer for the SKY130 PDK that runs from a 0.45 to 0.55 V energy-harvesting rail over 0 to 70 C. It drives an electrode reference line and its 4.7 to 22 nF decoupling capacitor, rests at 2.09 uA at tt and slews at 1.01 V/ms or faster into 10 nF at the five corners of the sign-off run (`signoff run signoff/ataslewbuffer.toml`, extracted layout). The input pair is bulk-driven and the output stage is class AB, with a bulk-steered pull-up mirror and a slew-rate enhancer that is off at rest and boosts the pull-up through the mirror's gate. Every transistor is a low-threshold 1.8 V device in subthreshold, and the NMOS devices sit in deep n-well. The IP has no clocked or synthesised logic.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 0.45 to 0.55 V, also the bias of every deep n-well |
| vss | ground | substrate and NMOS sources |
| inp | input | non-inverting input, an n-well of the bulk-driven pair, so it draws that well's junction current: up to 2.59 nA at fs_hot (70 C) and 2.55 nA at ff_hot, 0.04 nA at tt, the largest over the gain_error testbench's sweep from 25 to 75 % of vdd (`input_current_na`, sign-off run, extracted); the electrical characteristics hold with a source of at most 100 kohm, see Input source |
| inn | input | inverting input, tied to out for unity gain |
| out | output | drives the line and its capacitor |
| ibias | input | a 200 nA bias current is drawn from it to vss; the pin sits from 8.7 mV above vss (sf_cold) to 197 mV under vdd (tt), see Bias pin |
| pd | input | power-down, active high, static |
| en | input | output enable, active high, static |

## Modes

The supply currents are those of the sign-off run at tt, 0.5 V and 27 C, on the extracted layout. In standby and off the line is held at mid-supply and the input sits 100 mV above or below it, and the larger of the two currents is given. The 200 nA drawn from ibias is part of the active and standby currents.

| pd | en | Mode | What is on | Supply current at tt |
|---|---|---|---|---|
| 0 | 1 | active | every block, with the enhancer acting only while the input error exceeds its trip | 2.09 uA (iq), 1.93 to 2.88 uA over 0 to 70 C, 2.94 uA at 70 C with the input at 30 % |
| 0 | 0 | standby | bias, input and mirror stages, with out high impedance | 2.56 uA (standby_ua) |
| 1 | x | off | the nw14 and x3 clamps alone, with out high impedance and the bias source off | 420 nA (off_supply_na) |

At the hot corners of the same run the standby current rises to 7.58 uA (ff_hot) and 15.3 uA (fs_hot), and the off current to 2.30 and 6.85 uA. Most of the standby rise since the bias change is the leakage floor of the bias mirror, which lifts MR's current where PMOS are fast and hot. Only the active current at tt is bounded by the specification (3 uA).

## Electrical characteristics

<!-- table: written by doc/datasheet_table.py from build/signoff/ataslewbuffer (make datasheet-table); edit the script, not the table -->

Every figure comes from `signoff run signoff/ataslewbuffer.toml`, read from its record (`spec/values.csv`) and from the logs of the function and loop_gain runs. The netlist is the extracted layout of `make layout`, capacitance only, except the rows held on the schematic copy. Min and Max are taken over the corners tt, ss_cold, ff_hot, sf_cold, fs_hot and over every temperature, supply or mismatch bound that the condition names. Typ is the tt run at 27 C, 0.5 V and the load named, and the mean for a mean and 3 sigma row.

| Quantity | Condition | Min | Typ (tt) | Max | Unit | Limit | Netlist |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Quiescent supply current | active, tt, 0.5 V, 0 to 70 C | 1.93 | 2.09 | 2.88 | uA | at most 3 | extracted, C only |
| Quiescent supply current | active, tt, 0.5 V, 0 to 70 C | 1.93 | 2.09 | 2.86 | uA | at most 3 | schematic |
| Slew rate, smaller of rise and fall | 200 mVpp step at mid-supply, 10 nF | 1.01 | 2.11 | 9.52 | V/ms | at least 0.5 | extracted, C only |
| Gain error, magnitude | input 30 to 70 % of vdd, through 100 kohm | 0.198 | 0.317 | 0.392 | % | at most 1 | extracted, C only |
| Input offset, mean and 3 sigma | mismatch, 30 samples, tt, 0.45 and 0.55 V, 0 to 70 C | -6.19 | no run at vdd=0.5 | 8.40 | mV | -18 to 18 | extracted, C only |
| Input noise density | 1 kHz, tt, 0.45 to 0.55 V, 0 to 70 C | 0.349 | 0.379 | 0.390 | uV/rtHz | at most 1.5 | extracted, C only |
| Phase margin | no load current, 4.7 nF | 59.4 | 63.3 | 63.3 | deg | at least 45 | extracted, C only |
| Phase margin | no load current, 10 nF | 71.5 | 74.8 | 74.8 | deg | at least 45 | extracted, C only |
| Phase margin | no load current, 22 nF | 80.0 | 82.5 | 82.5 | deg | at least 45 | extracted, C only |
| Output error after start-up | 5 ms after a 100 us supply ramp, 22 nF | 0.876 | 1.13 | 2.53 | mV | at most 20 | extracted, C only |
| Settled tracking error | steps over 30 to 70 % of vdd, 10 nF, tt | 1.35 | 1.35 | 1.35 | mV | at most 20 | extracted, C only |
| Settled tracking error | steps over 30 to 70 % of vdd, 10 nF | 1.12 | 1.35 | 2.62 | mV | at most 20 | extracted, C only |
| Rising-slew error of the model | Verilog-A model against transistors, 10 nF | 0.0468 | 4.35 | 4.45 | % | at most 20 | model |
| DC power-supply rejection | unity gain | 36.5 | 43.5 | 81.0 | dB | at least 30, stretch | extracted, C only |
| THD of the model | 200 mVpp at 500 Hz, 10 nF | 0.0580 | 1.07 | 1.69 | % | at most 1, stretch | model |
| Phase margin | 1 uA sourced, 4.7 nF | 46.1 | 52.5 | 58.2 | deg | at least 45, project target | extracted, C only |
| Phase margin | 1 uA sourced, 22 nF | 64.5 | 74.4 | 79.5 | deg | at least 45, project target | extracted, C only |
| Phase margin | 1 uA sunk, 4.7 nF | 60.4 | 68.8 | 70.1 | deg | at least 45, project target | extracted, C only |
| Phase margin | 1 uA sunk, 22 nF | 80.6 | 84.8 | 85.2 | deg | at least 45, project target | extracted, C only |
| Phase margin, least over the input window | input 30, 50 and 70 % of vdd, no load current, 4.7 nF | 58.7 | 63.2 | 63.2 | deg | at least 45, project target | extracted, C only |
| Phase margin, least over the input window | input 30, 50 and 70 % of vdd, no load current, 10 nF | 71.3 | 74.5 | 74.5 | deg | at least 45, project target | extracted, C only |
| Phase margin, least over the input window | input 30, 50 and 70 % of vdd, no load current, 22 nF | 79.9 | 82.4 | 82.4 | deg | at least 45, project target | extracted, C only |
| open-loop gain of the buffer at mid-supply input, read from the unity-gain loop at 1 Hz; the loop gain that the gain error budget needs, a project target, not a limit of the specification | 10 nF | 49.9 | 49.9 | 50.9 | dB | at least 50, project target | extracted, C only |
| smaller open-loop gain of the buffer with the input at 30 and 70 % of the supply; a project target, not a limit of the specification | 10 nF | 47.2 | 47.3 | 47.5 | dB | at least 46, project target | extracted, C only |
| spread of the input pair's current with the input at 30, 50 and 70 % of the supply, over the smallest, schematic; a project target, not a limit of the specification | - | 2.43 | 2.43 | 4.58 | % | at most 10, project target | schematic |
| \|Vgs\| of the bias reference MR at mid-supply input, mean and 3 sigma, where the leakage floor sets its current; a project target, not a limit of the specification | ff_hot and fs_hot | 43.3 | no tt run | 93.3 | mV | at least 0, project target | extracted, C only |
| overshoot of the pair's gate voltage after a 20 % step of the bias current with 20 pF on the pin, the stability of the bias servo; a project target, not a limit of the specification | - | 0.495 | 1.27 | 17.2 | % | at most 25, project target | extracted, C only |
| largest gap between the up and down sweeps of the gain-error transfer over the window, so the positive feedback of the input stage stays short of a latch; a project target, not a limit of the specification | - | 0.00000176 | 0.0000208 | 0.0000208 | mV | at most 0.5, project target | extracted, C only |
| Peak current of M14 | rising 200 mV step, 10 nF, ss_cold and sf_cold | 11.3 | no tt run | 21.5 | uA | at least 5, project target | schematic |
| Rest current of the enhancer, mean and 3 sigma | mismatch, 30 samples, tt, 27 C | 9.52 | 11.2 | 12.9 | nA | at most 50, project target | schematic |
| Enhancer current, 1 uA sourced over rest | M20 | 1.02 | 1.11 | 1.15 | - | at most 2, project target | schematic |
| Supply current in off | line held, input 100 mV from it, tt | 420 | 420 | 420 | nA | at most 50, project target | extracted, C only |
| Wake glitch | held 4.7 nF line | 2.31 | 9.12 | 9.69 | mV | at most 10, project target | extracted, C only |
| Quiescent supply current | active, input 30 to 70 % of vdd, tt, 0.5 V, 0 to 70 C | 1.99 | 2.14 | 2.94 | uA | at most 3, project target | extracted, C only |
| Settled tracking error | steps over 30 to 70 % of vdd, 10 nF, 0 and 70 C | 0.734 | no run at temp=27 | 2.64 | mV | at most 20, project target | extracted, C only |
| Input offset, mean and 3 sigma | mismatch, 30 samples, tt, 0.5 V, 0 to 70 C | -6.00 | 0.704 | 7.73 | mV | -18 to 18, project target | extracted, C only |
| THD of the transistors | 200 mVpp at 500 Hz, 10 nF | 0.0409 | 1.01 | 1.50 | % | at most 1, project target | extracted, C only |
| Falling-slew error of the model | Verilog-A model against transistors, 10 nF | 1.28 | 5.96 | 5.96 | % | at most 20, project target | model |
| Slew error of the model, largest | Verilog-A model against transistors, rise and fall, 4.7 and 22 nF | 3.97 | 6.56 | 9.67 | % | at most 20, project target | model |
| THD agreement of the model | model's THD error over 25 % of the transistors' THD, or over 0.1 % under 0.4 % | 0.171 | 0.242 | 0.540 | - | at most 1, project target | model |
| Supply current in standby | line held, input 100 mV from it | 1.64 | 2.56 | 15.3 | uA | printed only | extracted, C only |
| Supply current in standby | line held, input 100 mV from it, 0 C | 1.64 | 2.43 | 3.11 | uA | printed only | extracted, C only |
| Supply current in standby | line held, input 100 mV from it, 70 C | 2.04 | 3.05 | 15.3 | uA | printed only | extracted, C only |
| Supply current in off | line held, input 100 mV from it | 7.47 | 420 | 6854 | nA | printed only | extracted, C only |
| Supply current in off | line held, input 100 mV from it, 0 C | 7.47 | 288 | 684 | nA | printed only | extracted, C only |
| Supply current in off | line held, input 100 mV from it, 70 C | 136 | 585 | 6854 | nA | printed only | extracted, C only |
| Standby droop | 4.7 nF, input on the line, first 2 ms | -201 | 9.75 | 9.75 | mV | printed only | extracted, C only |
| Standby droop | 4.7 nF, input on the line, first 2 ms, 0 C | -20.2 | 10.1 | 10.9 | mV | printed only | extracted, C only |
| Standby droop | 4.7 nF, input on the line, first 2 ms, 70 C | -201 | 1.85 | 6.43 | mV | printed only | extracted, C only |
| Drift of a released line in standby | 4.7 nF, 4 ms, input on and 100 mV from it | 12.2 | 19.2 | 268 | mV | printed only | extracted, C only |
| Drift of a released line in standby | 4.7 nF, 4 ms, input on and 100 mV from it, 0 C | 12.2 | 20.0 | 28.8 | mV | printed only | extracted, C only |
| Drift of a released line in standby | 4.7 nF, 4 ms, input on and 100 mV from it, 70 C | 6.59 | 6.59 | 268 | mV | printed only | extracted, C only |
| Drift of a released line in off | 4.7 nF, 4.5 ms, input 100 mV from it | 11.2 | 21.5 | 269 | mV | printed only | extracted, C only |
| Drift of a released line in off | 4.7 nF, 4.5 ms, input 100 mV from it, 0 C | 11.2 | 22.3 | 23.9 | mV | printed only | extracted, C only |
| Drift of a released line in off | 4.7 nF, 4.5 ms, input 100 mV from it, 70 C | 3.67 | 3.67 | 269 | mV | printed only | extracted, C only |
| Output current in standby | line held, input 100 mV above | 0.201 | 1.48 | 545 | nA | printed only | extracted, C only |
| Output current in standby | line held, input 100 mV above, 0 C | 0.201 | 0.624 | 7.99 | nA | printed only | extracted, C only |
| Output current in standby | line held, input 100 mV above, 70 C | 6.67 | 20.7 | 545 | nA | printed only | extracted, C only |
| Output current in standby | line held, input 100 mV below | 0.170 | 1.44 | 543 | nA | printed only | extracted, C only |
| Output current in standby | line held, input 100 mV below, 0 C | 0.170 | 0.590 | 7.98 | nA | printed only | extracted, C only |
| Output current in standby | line held, input 100 mV below, 70 C | 6.06 | 20.5 | 543 | nA | printed only | extracted, C only |
| Output current in off | line held, input 100 mV above | 0.196 | 1.48 | 545 | nA | printed only | extracted, C only |
| Output current in off | line held, input 100 mV above, 0 C | 0.196 | 0.618 | 8.00 | nA | printed only | extracted, C only |
| Output current in off | line held, input 100 mV above, 70 C | 7.04 | 21.1 | 545 | nA | printed only | extracted, C only |
| Output current in off | line held, input 100 mV below | 0.196 | 1.48 | 545 | nA | printed only | extracted, C only |
| Output current in off | line held, input 100 mV below, 0 C | 0.196 | 0.618 | 8.00 | nA | printed only | extracted, C only |
| Output current in off | line held, input 100 mV below, 70 C | 7.04 | 21.1 | 545 | nA | printed only | extracted, C only |
| Wake glitch | held 4.7 nF line, 0 C | 6.61 | 11.1 | 17.9 | mV | printed only | extracted, C only |
| Wake glitch | held 4.7 nF line, 70 C | 2.31 | 4.33 | 4.33 | mV | printed only | extracted, C only |
| Phase margin | 1 uA sourced, 10 nF | 54.1 | 63.7 | 70.5 | deg | printed only | extracted, C only |
| Phase margin | 1 uA sunk, 10 nF | 72.3 | 78.9 | 79.6 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sourced, 4.7 nF | 31.4 | 33.2 | 55.4 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sourced, 10 nF | 38.1 | 39.1 | 68.1 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sourced, 22 nF | 39.2 | 41.1 | 77.6 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sunk, 4.7 nF | 62.2 | 73.6 | 75.6 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sunk, 10 nF | 73.8 | 81.9 | 83.0 | deg | printed only | extracted, C only |
| Phase margin | 3 uA sunk, 22 nF | 81.5 | 86.3 | 87.0 | deg | printed only | extracted, C only |

<!-- end of table -->

A limit without a qualifier is the specification's. Rows marked "project target" are our own targets and not limits of the specification, "stretch" rows gate nothing, and "printed only" lines are figures that the testbenches print beside the rows and that nothing judges.

### Missed targets

These are missed and stand in `signoff/pending`, with the attempts in `doc/design_notes.rst`:

- THD of the transistors, a project target of at most 1 % that holds the specification's stretch limit on the transistors as well as on the model, is 1.50 % at sf_cold, 1.49 % at ss_cold and 1.01 % at tt (sign-off run, extracted). It is 0.07 % at ff_hot and 0.04 % at fs_hot. H2 dominates, because the pull-down grows linearly with the x3 current while the pull-up grows exponentially.
- Supply current in off, a project target of at most 50 nA at tt, is 420 nA (sign-off run, extracted). It is vdd across Rw (about 1 Mohm) between the nw14 and x3 clamps, which must both hold in off to keep the output high impedance.
- The open-loop gain at mid-supply, a project target of at least 50 dB that the gain-error budget asks for, is 49.86 dB at tt (sign-off run, extracted) and 50.06 to 50.93 dB at the other corners. A higher positive-feedback factor in the input stage reached it, but lost the margin with 1 uA sourced at sf_cold.
- THD of the model, the specification's stretch limit of at most 1 %, is 1.69 % at sf_cold, 1.67 % at ss_cold and 1.07 % at tt (sign-off run, model). The model now carries the transistors' distortion: its THD lies within 0.54 of the allowance of the transistors' THD at every corner (model_thd_agreement), so it misses where the transistors miss, for the same cause.

The crossing run (`signoff run crossings/ataslewbuffer_crossings.toml --only spec`, from `make crossings`, recorded in `doc/crossings.rst`) misses more on the extracted layout:

- The open-loop gain at mid-supply is under the project's 50 dB at 14 of the 25 corners and crossings, lowest at the hot crossings at 0.45 V (46.1 dB at ss, 0.45 V, 70 C), and the gain at the window ends falls to 42.4 dB there against 46 dB. The gain error itself is at most 0.50 % at every crossing (fs, 0.45 V, 70 C), against the specification's 1 %.
- The wake glitch is 19.3 mV at fs, 0.55 V and 0 C, against the project's 10 mV, and 10.5 to 15.0 mV at five other cold crossings. At 0 C the sign-off corners' processes read 11.1 mV (tt), 11.6 mV (ff) and 17.9 mV (fs) (function testbench at 0 C, printed only).
- THD of the transistors is over 1 % at eleven of the 25 corners and crossings, at most 1.64 % (sf, 0.45 V, 0 C, low resistors).
- The model's THD agreement, a project target of at most 1, is 3.00 at sf, 0.45 V and 70 C (the model gives 1.33 % against the transistors' 0.76 %), and 1.02 to 2.17 at three other crossings at 70 C. The model's rising-slew error is at most 7.3 % at every crossing (ff, 0.55 V, 0 C), within the specification's 20 %.

## Application notes

### Input source

A larger source resistance on inp adds the input current's drop across it as gain error, and through 1 Mohm the gain error misses the specification's 1 % at ff_hot and fs_hot (1.86 and 1.88 %, worst from 30 to 40 % of vdd: the gain_error testbench with its 100 kohm source set to 1 Mohm, `signoff sim signoff/ataslewbuffer.toml gain_error --corner CORNER`, extracted).

### Load

The buffer is specified for a decoupling capacitor of 4.7 to 22 nF on out, and the phase margin rows are run at 4.7, 10 and 22 nF. The capacitor sets the dominant pole, so the smallest capacitor gives the least margin (59.4 degrees at fs_hot in the sign-off run). Every testbench models the capacitor with an ESR of 0.1 ohm and puts the electrode's 10 Mohm leakage across the line. No other ESR was simulated, so a capacitor with a larger ESR must be checked with its own value before use.

### Steady output current

The rated steady load is 1 uA, sourced or sunk. The loop_gain testbench repeats the phase margin with a steady current drawn from or fed into out (sign-off run, extracted):

- 1 uA sunk leaves at least 60.4 degrees at every corner and load (fs_hot, 4.7 nF).
- 1 uA sourced leaves at least 46.1 degrees (sf_cold, 4.7 nF), and 47.7 degrees at ss_cold. With 10 nF the lowest is 54.1 degrees.

The 3 uA figures are printed only and are not rated. With 3 uA sourced the margin falls to 31.4 degrees at ss_cold with 4.7 nF and to 39.2 degrees with 22 nF, while 3 uA sunk keeps at least 62.2 degrees. A load that sources more than 1 uA from the buffer must not be used.

### Bias pin

The pin is the drain of MR, the reference PMOS of the bias mirror, whose well follows inn. Where PMOS are slow and cold the servo switch MG joins it to MR's gate, so the pin sits at MR's gate voltage, set by the kit's lvt PMOS threshold. Where PMOS are fast and hot MG holds it a few hundred mV under that gate, so it stays well away from vdd. The gain_error testbench records it while the input sweeps 30 to 70 % of the supply (sign-off run, extracted).

| Corner | Lowest (mV above vss) | Highest (mV above vss) | Least distance under vdd (mV) |
| --- | --- | --- | --- |
| tt | 257 | 303 | 197 |
| ss_cold | 64 | 124 | 326 |
| ff_hot | 281 | 301 | 249 |
| sf_cold | 8.7 | 69 | 381 |
| fs_hot | 191 | 222 | 328 |

The bias servo is stable with up to 20 pF on the pin: a 20 % step of the bias current overshoots by at most 17.2 % at the pair's gates (bias_step testbench, fs_hot, extracted).

The source that feeds the pin must therefore keep its current from about 10 mV above vss at sf_cold. A plain NMOS mirror does not: the testbench bias_nmos draws the 200 nA through a 4/4 kit NMOS mirror (`signoff sim signoff/ataslewbuffer.toml bias_nmos --corner CORNER`, extracted), with the input at mid-supply.

| Corner | Pin (mV) | Current drawn (nA) | Quiescent current (uA) | Rising slew, 10 nF (V/ms) |
| --- | --- | --- | --- | --- |
| tt | 284 | 195 | 2.01 | 2.00 |
| ss_cold | 97 | 182 | 1.54 | 1.73 |
| sf_cold | 47 | 159 | 1.35 | 0.90 |
| fs_hot | 199 | 193 | 15.8 | 9.47 |

At sf_cold the sink falls to 80 % of its current and the rising slew to 0.90 V/ms, still 1.8 times the specified 0.5 V/ms. At fs_hot the quiescent current is that of the leakage floor, which the bias mirror adds where PMOS are fast and hot (see Bias pin). The other rows of this datasheet were run with an ideal 200 nA source and 100 Mohm beside it.

### Standby hold

In standby the output is high impedance and the capacitor holds the line, while the bias, input and mirror stages stay on, so that the buffer can wake without a start-up. The function testbench holds a line at mid-supply, puts the input 100 mV above and then below it, and prints the current that the buffer drives into the line in standby and in off (positive upwards). The hold times below are computed from those printed currents as t = C x 10 mV / I, for a 10 nF line and the larger current of the two input cases, and were not simulated as such. They leave out the electrode's own leakage, which the fixture's 10 Mohm makes about 25 nA at mid-supply of 0.5 V.

The table gives every corner's process and supply at 0 and 70 C, from the function runs of the project row function_temperature. The last two columns are the largest move of a released 4.7 nF line that the same testbench measured, over 4 ms of standby (input on the line, then 100 mV above and below it) and over 4.5 ms of off (input 100 mV above, then below), with the electrode's 10 Mohm in place, which alone moves a line at mid-supply by about 5 mV/ms.

<!-- hold: written by doc/datasheet_table.py from build/signoff/ataslewbuffer (make datasheet-table); edit the script, not the table -->

| Corner | Temperature (C) | Standby leakage (nA) | Standby hold (ms) | Off leakage (nA) | Off hold (ms) | Standby drift, 4.7 nF (mV) | Off drift, 4.7 nF (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 0.624 | 160 | 0.618 | 162 | 20.0 | 22.3 |
| tt | 70 | 20.7 | 4.82 | 21.1 | 4.73 | 6.59 | 3.67 |
| ss_cold | 0 | 0.882 | 113 | 0.879 | 114 | 12.2 | 11.2 |
| ss_cold | 70 | 8.10 | 12.4 | 8.29 | 12.1 | 12.0 | 13.2 |
| ff_hot | 0 | 1.38 | 72.7 | 1.37 | 72.8 | 21.3 | 23.9 |
| ff_hot | 70 | 144 | 0.696 | 144 | 0.694 | 91.7 | 102 |
| sf_cold | 0 | 0.201 | 498 | 0.196 | 509 | 28.8 | 11.6 |
| sf_cold | 70 | 6.67 | 15.0 | 7.04 | 14.2 | 13.1 | 14.3 |
| fs_hot | 0 | 7.99 | 12.5 | 8.00 | 12.5 | 15.9 | 17.8 |
| fs_hot | 70 | 545 | 0.183 | 545 | 0.183 | 268 | 269 |

<!-- end of hold -->

At 0 C at every corner, and at 70 C at tt and the slow-PMOS corners, the buffer's own current is 0.3 to 29 nA and a 10 nF line holds within 10 mV for 3.4 to 296 ms, so the drift is mostly the electrode's leakage. At 70 C at ff and fs the output is not high impedance in practice: M14 leaks with its gate and well at vdd, the buffer drives 205 and 761 nA into the line, and the released 4.7 nF line moved by 136 and 270 mV (to the rail at fs). At those corners standby holds a 10 nF line within 10 mV for 0.49 ms (ff_hot) and 0.13 ms (fs_hot) only.

## Verilog-A model

`models/ataslewbuffer.va` is a behavioural model of the buffer for OpenVAF, with the same eight pins. It contains only continuous-time terms, and its internal nodes stand for nodes of the circuit:

| Term | Parameters | Stands for |
|---|---|---|
| input error with offset | vos0, vos1, vos2 | the systematic offset and its change with the output level, which carries the gain error |
| input stage | fp2, ve2 | the pair and its loads as a pole on the input error at rest, followed faster (as sinh) once the error is large |
| mirror stage into x3 | i3, gx3, kx3, ix3, ix3n, vx | the current that charges x3, the gate of M17, with its own slope and growth on each side of rest, and M10's pull, which fades as x3 nears vss |
| x3 node | c3, v3, nvt3 | x3's capacitance and the diode M11 that sets its level |
| M14's well | fw | the well node nw14 following x3 through Rw |
| bias memory | vcm, pcm, tfall, trise, qpu | after the output level falls, the stage currents stay raised by exp((fall/vcm)^pcm) while the bias settles with tfall (trise after a rise); the pull-up's rest current by that growth to the power qpu |
| output devices | r17, vbody, ipu, gpu, kpu, rout | M17 as r17 copies of M11; M14's rest current growing as its well falls by vbody per e-fold, plus its gate path on a rising error, limited to ipu; the open-loop output resistance |
| supply | iq, istb, ioff, rbias | supply current of each mode, less the bias pin's current, and the bias pin as a resistor to vdd |
| leakage | ileak_stb, ileak_off | the current the output drives into a released line in standby and off |

The pd and en pins are decoded with smooth thresholds at half the supply, so they must be static.

The testbench `model` (`benches/model.py`) makes a parameter set at each corner from runs of the drawn buffer's extracted netlist: a sweep of the output current against the input error with the output held, the closed-loop transfer over 30 to 70 % of the supply, the transadmittance and output conductance at the rest point, a current injected into x3 and input steps with the output held, fast falls of the held output with the error held, and the supply and leakage currents of each mode. The pull-up's share of the bias memory is chosen by running the model itself beside the transistors' sourced current after those falls. The sets of the last sign-off run are in [model_parameters.md](model_parameters.md), written by `make model-table`.

### Validity

The figures below come from `signoff run signoff/ataslewbuffer.toml` (testbench model, extracted layout). The testbench runs the model and the transistors side by side on cases that no fit uses, except the rising slew at 10 nF, which the locked model_slew row holds. Each cell gives the transistors' figure, the model's, and the magnitude of the model's error where a row bounds it; the THD cell gives the THD agreement, the model's THD error over its allowance (25 % of the transistors' THD, or 0.1 % where theirs is under 0.4 %). The steps are 200 mV at mid-supply through 100 kohm; the THD stimulus is the thd row's, 200 mVpp at 500 Hz through 100 kohm into 10 nF. The project rows model_fall, model_load_slew and model_thd_agreement bound these errors at 20 %, 20 % and 1. No fit reads these cases, but the form of the pull-up's memory term was chosen after model-only trials on the THD case at tt (design notes, Verilog-A model beyond its fitted case), so the THD comparison is not blind to the model's structure.

<!-- validity: written by doc/model_table.py from build/signoff/ataslewbuffer (make model-table); edit the script, not the table -->

| case | unit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| rising slew, 4.7 nF | V/ms | 4.44 / 4.72 (6.2 %) | 3.94 / 4.02 (2.0 %) | 9.08 / 9.39 (3.4 %) | 2.14 / 2.19 (2.4 %) | 18.8 / 20.7 (9.7 %) |
| rising slew, 10 nF (fitted case) | V/ms | 2.11 / 2.21 (4.3 %) | 1.88 / 1.88 (0.0 %) | 4.33 / 4.41 (2.0 %) | 1.01 / 1.02 (0.9 %) | 9.52 / 9.95 (4.4 %) |
| rising slew, 22 nF | V/ms | 0.961 / 0.993 (3.4 %) | 0.854 / 0.859 (0.6 %) | 1.96 / 1.99 (1.5 %) | 0.46 / 0.463 (0.7 %) | 4.42 / 4.51 (2.0 %) |
| falling slew, 4.7 nF | V/ms | 9.93 / 9.55 (3.8 %) | 5.43 / 5.8 (6.9 %) | 26.6 / 25.6 (4.0 %) | 4.33 / 4.66 (7.6 %) | 36.9 / 36.1 (2.3 %) |
| falling slew, 10 nF | V/ms | 4.17 / 3.92 (6.0 %) | 2.33 / 2.41 (3.6 %) | 10.5 / 10.6 (1.3 %) | 1.93 / 1.98 (2.4 %) | 15.6 / 15.8 (1.6 %) |
| falling slew, 22 nF | V/ms | 1.77 / 1.65 (6.6 %) | 1.01 / 1.02 (0.8 %) | 4.14 / 4.2 (1.5 %) | 0.857 / 0.859 (0.2 %) | 6.57 / 6.61 (0.7 %) |
| overshoot, 4.7 nF | mV | 8.88 / 9.34 | 9.62 / 9.64 | 7.59 / 7.17 | 6.6 / 7.62 | 12.4 / 11.6 |
| unity-gain frequency, 10 nF | kHz | 5.47 / 5.79 | 4.77 / 5.61 | 17.9 / 19 | 4.65 / 5.56 | 32.7 / 37.1 |
| phase margin, 10 nF | deg | 74.8 / 79.4 | 74.4 / 77.2 | 71.9 / 76 | 74 / 77.1 | 71.5 / 72.3 |
| THD, 200 mVpp at 500 Hz, 10 nF | % | 1.01 / 1.07 (0.24) | 1.49 / 1.67 (0.49) | 0.0731 / 0.127 (0.54) | 1.5 / 1.69 (0.49) | 0.0409 / 0.058 (0.17) |
| supply current at rest | uA | 2.09 / 2.07 | 1.7 / 1.68 | 7.97 / 7.93 | 1.66 / 1.64 | 15.9 / 15.9 |

<!-- end of validity -->

What the model does not hold:

- It holds at a bias current of 200 nA into ibias only. The fits are made with the fixture's 200 nA source; at another bias every current of the model is wrong by the ratio, and its poles and slews with it.
- It holds over 30 to 70 % of the supply at the five sign-off corners. The crossing run (doc/crossings.rst) reads every slew error within 16.6 % at every crossing, but its THD agreement misses at four crossings at 70 C, where it overstates THD by up to 0.57 % (sf, 0.45 V). Beyond the window its offset polynomial and the bias memory's fits are extrapolated.
- At sf_cold the transistors' sourced current stays raised for about 50 us after the level falls while their sunk current has settled within 10 us; the model's pull-up cannot give that memory, takes qpu = 1 there, and prints its misfit as fit_memory_pullup.
- The unity-gain frequency of the model is 6 % above the transistors' at tt and ff_hot, 13 % at fs_hot, 18 % at ss_cold and 20 % at sf_cold (10 nF), and its phase margin 0.8 to 4.6 degrees higher: it is not a substitute for the transistors in a stability check.
- It has no noise, no mismatch, no supply rejection beyond what rout and the supply terms give, and no start-up or wake transient.

To use the model in an ngspice deck, compile it and load it before the netlist is read, then take one corner's `.model` card from the run folder of that corner (`model_parameters.spice`, or the table in model_parameters.md):

```
openvaf models/ataslewbuffer.va -o ataslewbuffer.osdi
```

```
.model ataslewbuffer_model ataslewbuffer_va vos0=-1.2064e-03 vos1=-7.8506e-04 ...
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
- [Layout](layout.png): the drawn buffer, 27,939 um2, from `make layout-png`.
