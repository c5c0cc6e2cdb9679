Crossing runs
=============

The sign-off of ataslewbuffer judges five corners: tt, ss_cold, ff_hot, sf_cold and
fs_hot. The ranges of the specification also allow the other supply and temperature
ends of each process section and the passives against the transistors. We run every
row once at those crossings, outside CI, with a second signoff configuration,
``crossings/ataslewbuffer_crossings.toml``. It includes the sign-off configuration,
so its rows, testbenches and limits are the same, and adds these corners:

================ =========== ===== ====== ======
corner           transistors vdd V temp C R, C
================ =========== ===== ====== ======
tt_cold_0v45     tt          0.45  0      nom
tt_hot_0v45      tt          0.45  70     nom
tt_cold_0v55     tt          0.55  0      nom
tt_hot_0v55      tt          0.55  70     nom
ss_hot_0v45      ss          0.45  70     low
ss_cold_0v55     ss          0.55  0      high
ss_hot_0v55      ss          0.55  70     low
ff_cold_0v45     ff          0.45  0      high
ff_hot_0v45      ff          0.45  70     low
ff_cold_0v55     ff          0.55  0      high
sf_hot_0v45      sf          0.45  70     low
sf_cold_0v55     sf          0.55  0      high
sf_hot_0v55      sf          0.55  70     low
fs_cold_0v45     fs          0.45  0      high
fs_hot_0v45      fs          0.45  70     low
fs_cold_0v55     fs          0.55  0      high
ss_cold_rc_low   ss          0.45  0      low
sf_cold_rc_low   sf          0.45  0      low
ff_hot_rc_high   ff          0.55  70     high
fs_hot_rc_high   fs          0.55  70     high
================ =========== ===== ====== ======

``make crossings`` runs ``signoff run crossings/ataslewbuffer_crossings.toml --only
spec`` and copies signoff's own table (``spec/table.md`` of that run) below. The worst
value of each row is taken over the twenty crossings and the five sign-off corners.
Rows held at tt alone (iq, noise, function_tt, off_supply) and the offset row run at tt
only, as in the sign-off. A crossing that misses a row is listed in signoff/pending
under the name ataslewbuffer_crossings.

Like the sign-off, the crossing configuration simulates the extracted layout, so a
status of "met" or "missed" is a figure of the drawn buffer, and "on the schematic"
marks the device probes. The run was made once on the schematic at the end of the
circuit work and once on the extracted layout; the table is that of the second run,
on the commit that added it.

The last run wrote this table::

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, on the configured netlist | at most 3 | 2.5042 | uA | tt temp=70 | 1.9717 | 2.5042 | met |
    | quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, always on the schematic | at most 3 | 2.4842 | uA | tt temp=70 | 1.9714 | 2.4842 | met on the schematic |
    | smaller of the rising and falling 10-90 % slew rates, 200 mVpp unity-gain step at mid-supply, 10 nF | at least 0.5 | 0.93091 | V/ms | sf_hot_0v45 | 0.93091 | 5.5773 | met |
    | magnitude of the unity-gain gain error for inputs from 30 % to 70 % of the supply | at most 1 | 1.018 | % | ff_hot_0v45 | 0.25259 | 1.018 | missed |
    | input offset from mismatch, mean and 3 sigma, tt, no trim | at least -18, at most 18 | 9.9156 | mV | tt temp=0 vdd=0.45, 3sigma of 30 samples | -4.9706 | 9.9156 | met |
    | input-referred noise density at 1 kHz from .noise, tt | at most 1.5 | 0.43004 | uV/rtHz | tt temp=70 vdd=0.45 | 0.35588 | 0.43004 | met |
    | phase margin of the unity-gain loop for loads from 4.7 to 22 nF | at least 45 | 68.925 | deg | sf_cold_0v55 cload=4.7n | 68.925 | 88.26 | met |
    | output error 5 ms after a 100 us supply ramp, pd low and en high, 22 nF | at most 20 | 3.9656 | mV | fs_hot | 1.2228 | 3.9656 | met |
    | largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF, tt | at most 20 | 2.1301 | mV | tt | 2.1301 | 2.1301 | met |
    | largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF | at most 20 | 4.9624 | mV | fs_hot | 1.6793 | 4.9624 | met |
    | magnitude of the Verilog-A model's rising-slew error against the transistors, 10 nF | at most 20 |  | % |  |  |  | not measured |
    | DC power-supply rejection in unity gain, on transistors | at least 30 | 35.605 | dB | ff_hot | 35.605 | 50.506 | met (stretch) |
    | THD of the Verilog-A model, 200 mVpp at 500 Hz into 10 nF | at most 1 |  | % |  |  |  | not measured (stretch) |
    | phase margin with 1 uA sourced steady, the rated load, 4.7 and 22 nF; a project target, not a limit of the specification | at least 45 | 43.715 | deg | sf_cold cload=4.7n | 43.715 | 87.847 | missed |
    | phase margin with 1 uA sunk steady, the rated load, 4.7 and 22 nF; a project target, not a limit of the specification | at least 45 | 75.25 | deg | ff_hot_rc_high cload=4.7n | 75.25 | 88.572 | met |
    | M14's own peak current on the rising 200 mV step into 10 nF, schematic; a project target, not a limit of the specification | at least 5 | 7.4527 | uA | sf_cold | 7.4527 | 9.5388 | met on the schematic |
    | rest current of the enhancer (M18, M21, M22), mean and 3 sigma, tt, 27 C, schematic; a project target, not a limit of the specification | at most 50 | 23 | nA | tt, 3sigma of 30 samples | 16.285 | 23 | met on the schematic |
    | M22's current with 1 uA sourced steady over its rest current, schematic, so the rated load leaves the enhancer at rest; a project target, not a limit of the specification | at most 2 | 1.1921 |  | ss_cold_rc_low | 1.0026 | 1.1921 | met on the schematic |
    | supply current in off, the line held and the input 100 mV from it, tt; a project target, not a limit of the specification | at most 50 | 425.15 | nA | tt | 425.15 | 425.15 | missed |
    | excursion of the held 4.7 nF line beyond its value at the wake edge and its settled value; a project target, not a limit of the specification | at most 10 | 14.115 | mV | fs_cold_0v55 | 0.0161 | 14.115 | missed |
