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
marks the device probes. The table below is that of one run on the extracted layout,
with the model testbench included, on the commit that added it; the run took 14 min on
8 cores. It misses the specification's gain error at fs, 0.45 V, 70 C (1.92 %) and the
model's rising-slew error at sf, 0.55 V, 70 C (21.9 %), besides the project targets
for the wake glitch, THD on the transistors and the off supply current. Each is listed
in signoff/pending, and the gain-error attempts are in the design notes.

The bias and mirror change was rerun at the crossings only in part: the run was stopped
after the gain_error, iq, iq_schematic, loop_gain, noise, offset, slew, startup and
function testbenches, so the table below is still that of the previous design. The
partial rerun (``make crossings``, extracted) read a gain error of at most 0.50 % at
every crossing, worst at fs, 0.45 V, 70 C, against 1.92 % before, and an open-loop gain
there of 45.9, 47.8 and 43.5 dB at 30, 50 and 70 % input. signoff/pending lists what is
still open.

The last run wrote this table::

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, on the configured netlist | at most 3 | 2.6538 | uA | tt temp=70 | 2.0781 | 2.6538 | met |
    | quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, always on the schematic | at most 3 | 2.6355 | uA | tt temp=70 | 2.0781 | 2.6355 | met on the schematic |
    | smaller of the rising and falling 10-90 % slew rates, 200 mVpp unity-gain step at mid-supply, 10 nF | at least 0.5 | 1.1572 | V/ms | sf_cold_rc_low | 1.1572 | 5.6641 | met |
    | magnitude of the unity-gain gain error for inputs from 30 % to 70 % of the supply | at most 1 | 1.9209 | % | fs_hot_0v45 | 0.30834 | 1.9209 | missed |
    | input offset from mismatch, mean and 3 sigma, tt, no trim | at least -18, at most 18 | 9.3378 | mV | tt temp=0 vdd=0.45, 3sigma of 30 samples | -8.1568 | 9.3378 | met |
    | input-referred noise density at 1 kHz from .noise, tt | at most 1.5 | 0.42121 | uV/rtHz | tt temp=70 vdd=0.45 | 0.34927 | 0.42121 | met |
    | phase margin of the unity-gain loop for loads from 4.7 to 22 nF | at least 45 | 61.617 | deg | sf_cold_0v55 cload=4.7n | 61.617 | 86.295 | met |
    | output error 5 ms after a 100 us supply ramp, pd low and en high, 22 nF | at most 20 | 3.0211 | mV | ss_cold_rc_low | 0.3257 | 3.0211 | met |
    | largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF, tt | at most 20 | 1.61 | mV | tt | 1.61 | 1.61 | met |
    | largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF | at most 20 | 3.214 | mV | ss_cold_rc_low | 1.0647 | 3.214 | met |
    | magnitude of the Verilog-A model's rising-slew error against the transistors, 10 nF | at most 20 | 21.891 | % | sf_hot_0v55 | 1.4765 | 21.891 | missed |
    | DC power-supply rejection in unity gain, on transistors | at least 30 | 37.312 | dB | ss_cold_rc_low | 37.312 | 60.44 | met (stretch) |
    | THD of the Verilog-A model, 200 mVpp at 500 Hz into 10 nF | at most 1 | 0.24198 | % | fs_cold_0v45 | 0.0096977 | 0.24198 | met (stretch) |
    | phase margin with 1 uA sourced steady, the rated load, 4.7 and 22 nF; a project target, not a limit of the specification | at least 45 | 45.275 | deg | sf_cold cload=4.7n | 45.275 | 85.081 | met |
    | phase margin with 1 uA sunk steady, the rated load, 4.7 and 22 nF; a project target, not a limit of the specification | at least 45 | 65.689 | deg | fs_hot_rc_high cload=4.7n | 65.689 | 87.349 | met |
    | M14's peak current on the rising 200 mV step into 10 nF, the boost through its gate included, schematic; a project target, not a limit of the specification | at least 5 | 13.534 | uA | sf_cold | 13.534 | 24.502 | met on the schematic |
    | rest current of the enhancer (M18 and the leakage of M20), mean and 3 sigma, tt, 27 C, schematic; a project target, not a limit of the specification | at most 50 | 12.82 | nA | tt, 3sigma of 30 samples | 9.6133 | 12.82 | met on the schematic |
    | M20's current with 1 uA sourced steady over its rest current, schematic, so the rated load leaves the enhancer at rest; a project target, not a limit of the specification | at most 2 | 1.2204 |  | fs_cold_0v45 | 1.0435 | 1.2204 | met on the schematic |
    | supply current in off, the line held and the input 100 mV from it, tt; a project target, not a limit of the specification | at most 50 | 422.77 | nA | tt | 422.77 | 422.77 | missed |
    | excursion of the held 4.7 nF line beyond its value at the wake edge and its settled value; a project target, not a limit of the specification | at most 10 | 17.714 | mV | fs_cold_0v55 | 0.0824 | 17.714 | missed |
    | largest quiescent supply current with the input at 30, 50 and 70 % of the supply, 0.5 V, tt, 0 to 70 C; the specification's limit, which its row reads at mid-supply, held over the input window as a project target | at most 3 | 2.8657 | uA | tt temp=70 | 2.1641 | 2.8657 | met |
    | largest settled tracking error over input steps across 30 % to 70 % of the supply, 10 nF, at 0 and 70 C at every corner; the main function at both ends of the temperature range, a project target beside the specification's row | at most 20 | 2.8658 | mV | ss_cold temp=0 | 1.2112 | 2.8658 | met |
    | input offset from mismatch, mean and 3 sigma, tt, no trim, at 0.5 V, 0 to 70 C; the specification's offset limit at the nominal supply, which the specification's row runs at 0.45 and 0.55 V, a project target | at least -18, at most 18 | 8.6682 | mV | tt temp=0 vdd=0.5, 3sigma of 30 samples | -8.045 | 8.6682 | met |
    | THD of the transistors, 200 mVpp at 500 Hz through 100 kohm into 10 nF; the specification's stretch limit, which it sets on the model, held on the transistors as a project target | at most 1 | 1.6739 | % | ss_cold_rc_low | 0.32037 | 1.6739 | missed |
