This file is written by doc/plots.py (make plots) and is not edited by hand.

# Datasheet plots

Every plot comes from the sign-off benches, run on ataslewbuffer as extracted from its drawn layout build/layout/ataslewbuffer.gds (parasitics c).

## step.png

Rising and falling 200 mV steps at mid-supply into 10 nF at tt, ss_cold, ff_hot, sf_cold, fs_hot. The output is drawn less half the supply, so the corners at 0.45, 0.5 and 0.55 V overlay, and each corner is labelled with the smaller of its two slew rates.

## loop_gain.png

Gain and phase of the unity-gain loop at rest at tt, with 4.7, 10 and 22 nF on the output, from the double injection at inn. The phase margin of each load is in the legend.

## gain_error.png

Output less the source voltage over 30 % to 70 % of the supply at tt, ss_cold, ff_hot, sf_cold, fs_hot. The source drives inp through 100 kohm and is swept up and down. The legend gives the gain error of each corner as the sign-off row measures it.

## noise.png

Input-referred noise density of the buffer from 1 Hz to 100 kHz at tt, 0.5 V and 27 C, with 10 nF on the output and a noiseless 100 kohm source.

## model_step.png

The Verilog-A model against the extracted transistors on one 200 mV rising step into 10 nF at tt.
