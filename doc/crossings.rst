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
with the model testbench included, on the commit that added it; the run took 59 min on
8 cores, beside the sign-off run on the same cores. The gain error is at most 0.50 % at
every crossing (fs, 0.45 V, 70 C), against 1.92 % before the bias and mirror change,
and the pair current moves at most 6.5 % over the window. The model's rising-slew error
is at most 7.3 % at every crossing (ff, 0.55 V, 0 C), against 22.3 % at sf, 0.55 V,
70 C before the model's refit, and its other slew errors at most 16.6 % (fs, 0.55 V,
0 C, 4.7 nF). The run misses the model's THD agreement at four hot crossings (3.00 at
sf, 0.45 V, 70 C, where the model gives 1.33 % against the transistors' 0.76 %), and the
project targets for the open-loop gain at mid-supply and at the window ends (46.1 and
42.4 dB at ss, 0.45 V, 70 C), the wake glitch (19.3 mV at fs, 0.55 V, 0 C), THD on the
transistors (1.64 % at sf, 0.45 V, 0 C with low passives) and the off supply current.
Each is listed in signoff/pending.

The table is of the model testbench as it stood before its sourced-current average was
made a time average (design notes, Verilog-A model beyond its fitted case). After that
fix, ``signoff sim crossings/ataslewbuffer_crossings.toml model --corner
sf_hot_0v45,tt_hot_0v55,ss_hot_0v55,ss_hot_0v45,ff_cold_0v55`` (extracted) reran the
model at the four crossings where the THD agreement misses and at the one with the
largest rising-slew error: THD agreement 3.00, 2.17, 1.72 and 1.02, rising-slew error
at most 7.3 % (ff, 0.55 V, 0 C), falling-slew error at most 13.6 % and the other slew
errors at most 13.4 %, each within 0.02 of the table's. The other twenty crossings were
not rerun.

The last run wrote this table::

    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
    |---|---|---|---|---|---|---|---|
    | quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, on the configured netlist | at most 3 | 2.8832 | uA | tt temp=70 | 1.9269 | 2.8832 | met |
    | quiescent supply current at 0.5 V, tt, 0 to 70 C, from a transient, always on the schematic | at most 3 | 2.8642 | uA | tt temp=70 | 1.9269 | 2.8642 | met on the schematic |
    | smaller of the rising and falling 10-90 % slew rates, 200 mVpp unity-gain step at mid-supply, 10 nF | at least 0.5 | 0.97437 | V/ms | sf_hot_0v55 | 0.97437 | 9.5155 | met |
    | magnitude of the unity-gain gain error for inputs from 30 % to 70 % of the supply | at most 1 | 0.50184 | % | fs_hot_0v45 | 0.19797 | 0.50184 | met |
    | input offset from mismatch, mean and 3 sigma, tt, no trim | at least -18, at most 18 | 8.3976 | mV | tt temp=0 vdd=0.45, 3sigma of 30 samples | -6.1912 | 8.3976 | met |
    | input-referred noise density at 1 kHz from .noise, tt | at most 1.5 | 0.38996 | uV/rtHz | tt temp=27 vdd=0.45 | 0.34924 | 0.38996 | met |
    | phase margin of the unity-gain loop for loads from 4.7 to 22 nF | at least 45 | 58.406 | deg | ff_hot_rc_high cload=4.7n | 58.406 | 85.783 | met |
    | output error 5 ms after a 100 us supply ramp, pd low and en high, 22 nF | at most 20 | 2.832 | mV | sf_cold_rc_low | 0.4152 | 2.832 | met |
    | largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF, tt | at most 20 | 1.3511 | mV | tt | 1.3511 | 1.3511 | met |
    | largest settled tracking error of the buffer over input steps across 30 % to 70 % of the supply, 10 nF | at most 20 | 2.9916 | mV | ss_hot_0v45 | 0.65882 | 2.9916 | met |
    | magnitude of the Verilog-A model's rising-slew error against the transistors, 10 nF | at most 20 | 7.3045 | % | ff_cold_0v55 | 0.045861 | 7.3045 | met |
    | DC power-supply rejection in unity gain, on transistors | at least 30 | 35.503 | dB | sf_cold_rc_low | 35.503 | 107.95 | met (stretch) |
    | THD of the Verilog-A model, 200 mVpp at 500 Hz into 10 nF | at most 1 | 1.9044 | % | ss_cold_rc_low | 0.057566 | 1.9044 | missed (stretch) |
    | phase margin with 1 uA sourced steady, the rated load, 4.7 and 22 nF; a project target, not a limit of the specification | at least 45 | 46.05 | deg | sf_cold cload=4.7n | 46.05 | 83.71 | met |
    | phase margin with 1 uA sunk steady, the rated load, 4.7 and 22 nF; a project target, not a limit of the specification | at least 45 | 60.225 | deg | fs_hot_rc_high cload=4.7n | 60.225 | 86.998 | met |
    | least phase margin of the unity-gain loop with the input at 30, 50 and 70 % of the supply, 4.7 to 22 nF; the specification's limit, which its row reads at mid-supply, held over the input window as a project target | at least 45 | 57.771 | deg | ff_hot_rc_high cload=4.7n | 57.771 | 85.783 | met |
    | open-loop gain of the buffer at mid-supply input, read from the unity-gain loop at 1 Hz; the loop gain that the gain error budget needs, a project target, not a limit of the specification | at least 50 | 46.106 | dB | ss_hot_0v45 cload=10n | 46.106 | 51.778 | missed |
    | smaller open-loop gain of the buffer with the input at 30 and 70 % of the supply; a project target, not a limit of the specification | at least 46 | 42.382 | dB | ss_hot_0v45 cload=10n | 42.382 | 49.851 | missed |
    | spread of the input pair's current with the input at 30, 50 and 70 % of the supply, over the smallest, schematic; a project target, not a limit of the specification | at most 10 | 6.5386 | % | fs_hot_0v45 | 0.8652 | 6.5386 | met on the schematic |
    | \|Vgs\| of the bias reference MR at mid-supply input, mean and 3 sigma, where the leakage floor sets its current; a project target, not a limit of the specification | at least 0 | 43.346 | mV | fs_hot vdd=0.45, 3sigma of 30 samples | 43.346 | 93.299 | met |
    | overshoot of the pair's gate voltage after a 20 % step of the bias current with 20 pF on the pin, the stability of the bias servo; a project target, not a limit of the specification | at most 25 | 18.122 | % | ff_hot_0v45 | 0 | 18.122 | met |
    | largest gap between the up and down sweeps of the gain-error transfer over the window, so the positive feedback of the input stage stays short of a latch; a project target, not a limit of the specification | at most 0.5 | 0.00054645 | mV | ss_cold_0v55 | 4.8e-07 | 0.00054645 | met |
    | M14's peak current on the rising 200 mV step into 10 nF, the boost through its gate included, schematic; a project target, not a limit of the specification | at least 5 | 11.283 | uA | sf_cold | 11.283 | 21.547 | met on the schematic |
    | rest current of the enhancer (M18 and the leakage of M20), mean and 3 sigma, tt, 27 C, schematic; a project target, not a limit of the specification | at most 50 | 12.862 | nA | tt, 3sigma of 30 samples | 9.5161 | 12.862 | met on the schematic |
    | M20's current with 1 uA sourced steady over its rest current, schematic, so the rated load leaves the enhancer at rest; a project target, not a limit of the specification | at most 2 | 1.2139 |  | fs_cold_0v45 | 1.0192 | 1.2139 | met on the schematic |
    | supply current in off, the line held and the input 100 mV from it, tt; a project target, not a limit of the specification | at most 50 | 420.38 | nA | tt | 420.38 | 420.38 | missed |
    | excursion of the held 4.7 nF line beyond its value at the wake edge and its settled value; a project target, not a limit of the specification | at most 10 | 19.271 | mV | fs_cold_0v55 | 0.7179 | 19.271 | missed |
    | largest quiescent supply current with the input at 30, 50 and 70 % of the supply, 0.5 V, tt, 0 to 70 C; the specification's limit, which its row reads at mid-supply, held over the input window as a project target | at most 3 | 2.9356 | uA | tt temp=70 | 1.9867 | 2.9356 | met |
    | largest settled tracking error over input steps across 30 % to 70 % of the supply, 10 nF, at 0 and 70 C at every corner; the main function at both ends of the temperature range, a project target beside the specification's row | at most 20 | 2.6391 | mV | ss_cold temp=70 | 0.73389 | 2.6391 | met |
    | input offset from mismatch, mean and 3 sigma, tt, no trim, at 0.5 V, 0 to 70 C; the specification's offset limit at the nominal supply, which the specification's row runs at 0.45 and 0.55 V, a project target | at least -18, at most 18 | 7.7324 | mV | tt temp=0 vdd=0.5, 3sigma of 30 samples | -6.0043 | 7.7324 | met |
    | THD of the transistors, 200 mVpp at 500 Hz through 100 kohm into 10 nF; the specification's stretch limit, which it sets on the model, held on the transistors as a project target | at most 1 | 1.6426 | % | sf_cold_rc_low | 0.039745 | 1.6426 | missed |
    | magnitude of the Verilog-A model's falling-slew error against the transistors, 200 mV step at mid-supply, 10 nF; a project target, not a limit of the specification | at most 20 | 13.584 | % | ss_hot_0v55 | 0.25745 | 13.584 | met |
    | largest magnitude of the Verilog-A model's rising and falling slew errors against the transistors at 4.7 and 22 nF; a project target, not a limit of the specification | at most 20 | 16.593 | % | fs_cold_0v55 | 1.4803 | 16.593 | met |
    | \|THD of the model - THD of the transistors\| over 25 % of the transistors' THD, or over 0.1 % where theirs is under 0.4 %, 200 mVpp at 500 Hz through 100 kohm into 10 nF; a project target, not a limit of the specification | at most 1 | 2.9983 |  | sf_hot_0v45 | 0.011343 | 2.9983 | missed |
