Design review
=============

The plan was reviewed before each round of design work by readers who had no part
in it and got only the requirements and the plan. They worked concrete cases through
it and reported only faults they could show. The first round (findings 1 to 10) came
before any circuit existed and its fixes are in the plan. The second round (findings 11
to 16) reviewed the changes made at the first transistor cut: the well-tied load diodes
M7 M8, the diode M11 that sets x3, the 20:21 PMOS mirror, the diode M20D of the
enhancer and the wake hold. Its reader built an own netlist from the changed plan, so
its figures differ somewhat from ours; the last column gives our own figure and the run
that made it.

Runs named below are ``signoff run signoff/ataslewbuffer.toml`` (the sign-off),
``signoff sim signoff/ataslewbuffer.toml BENCH`` (one testbench), ``python3
budget/budget.py`` (the budget) and the crossing run, all on the schematic. The first
two rounds name the first cut's crossing script, which the crossing configuration
``crossings/ataslewbuffer_crossings.toml`` has since replaced.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and our figure
   * - 1
     - M15's gate on x2 made the output branch current rise 8 to 29 times from 27 to
       70 C and collapse at ss_cold.
     - high
     - M15's gate on x1b and its p-well on x1a, a copy of M4.
     - iq row at 0, 27 and 70 C: 1.48 to 1.89 uA. The planted fault
       ``m15_gate_on_x2`` puts the gate back on x2 and fails the iq row (7.4 uA at
       70 C).
   * - 2
     - M20's body on x2 leaked out of M5's branch and gave offset and tracking error.
     - high
     - M20's body on x1b; x2 stays inside mirror_stage.
     - offset row (worst 9.5 mV); function row at ff_hot (3.8 mV); iq prints the
       enhancer's rest current (18 nA at tt, 27 C).
   * - 3
     - x3 was an unloaded node and its pole fell under the unity-gain frequency.
     - high
     - The diode M11 sets x3 at 1/gm11; Rw isolates M14's well.
     - loop_gain prints the x3 pole: 16 kHz at tt against a 5.8 kHz UGF at 4.7 nF;
       phase margin at least 69.5 degrees.
   * - 4
     - A first-stage gain of 2 to 3 was assumed; it is about 1.
     - high
     - A1 near 1 in the split, and the offset and noise tables re-split.
     - budget prints A1 (0.67 to 0.78 at tt) and A0; loop_gain prints A0 (47.4 dB at
       tt, 37.9 dB at ff_hot).
   * - 5
     - The lvt PMOS threshold spread makes MR carry 3 to 19 times its current at
       ff_hot and the first stage latch.
     - high
     - Every ratio and loop gain independent of the bias current; the positive
       feedback factor is a ratio of transconductances (M7 M8).
     - gain_error with an up and down sweep (hysteresis under 1 uV at every corner);
       budget prints MR's Vds and the pair current. MR still runs at 20 to 63 mV of
       Vds at ff_hot (finding 15).
   * - 6
     - The sf and fs sections move the lvt PMOS further than ss and ff; the rising
       slew fell to 0.14 to 0.33 V/ms at sf, 0 C, 0.45 V.
     - medium-high
     - Crossing run; M13 M14 widened to 30/1 and 360/1.
     - crossings: rising slew 0.517 V/ms at sf, 0.45 V, 0 C. Gain error misses at
       ff, 0.45 V, 70 C (1.19 %) and fs, 0.55 V, 70 C (1.41 %), listed in
       signoff/pending.
   * - 7
     - Standby grounded x3, which was M14's well, and the wake kicked the held line.
     - medium
     - M14's well through Rw with its own clamp; the enhancer held after wake.
     - function prints the wake glitch: 2.7 mV at tt, 18.8 mV at ss_cold and
       151 mV at ff_hot, where M22's leakage lifts the held line (finding 14).
   * - 8
     - M1's forward-biased source junction leaks into the 100 kohm source at ff_hot.
     - medium
     - Input current counted in the gain error; long channels and inner sources.
     - gain_error prints the input current: 2.4 nA at ff_hot.
   * - 9
     - The offset budget left 0.6 mV of margin.
     - medium
     - Sigma at most 3.9 mV, systematic under 3 mV.
     - offset row: sigma 2.0 to 2.1 mV (30 samples), worst mean plus 3 sigma 9.5 mV.
   * - 10
     - Electrode leakage drains a held 4.7 nF line at 5 mV/ms in standby.
     - low
     - Stated, nothing eased.
     - function prints the standby droop: 3.8 mV over 2 ms at tt, 10 nF.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and our figure
   * - 11
     - At sf, 0.45 V, 0 C the PMOS diodes M5 and M13 use up the supply, leaving M9
       and M15 under 35 mV.
     - high
     - M5 M6 wells on x2 (done before the review reached us), and M13 M14 widened to
       30/1 and 360/1.
     - budget: M9 keeps 136 mV and M15 keeps 106 mV at ss_cold. crossings: no row
       misses at sf, 0 C.
   * - 12
     - The enhancer is triggered from x3, so when the output sources a steady current
       the loop sits where M19 lets go of n19 and the enhancer's gain (boost over
       n kT/q) swamps M17's. The loop then oscillates.
     - high
     - None yet. The specified load sources at most 55 nA (10 Mohm at 0.55 V), where
       the margin is 67 degrees or more. A trigger ahead of x3 is a change to the
       plan and needs its own review; it stays listed in signoff/pending.
     - loop_gain (pm_source_*), 4.7 nF: 68, 64, -58 and -41 degrees at tt with 0.1, 0.3, 1 and
       3 uA sourced; -47 degrees at ss_cold with 1 uA.
   * - 13
     - Gain error over 1 % at 70 C; A0 under the 50 dB budget.
     - high
     - Output devices lengthened (M17 L = 2 um), M5 M6 on x2 at L = 4 um and 20:21.
     - gain_error row: 0.65 % at ff_hot; crossings: 1.19 % at ff, 0.45 V, 70 C and
       1.41 % at fs, 0.55 V, 70 C, listed. A0 is 37.9 dB at ff_hot.
   * - 14
     - M22 cannot be turned off when hot: it leaks with its gate at vdd, so the held
       line rises in standby and the enhancer is not off at rest.
     - medium
     - None within the plan: every lvt PMOS here leaks about a fifth of its ss_cold
       on-current at 70 C with its gate at vdd. Boosting through M14's gate instead of
       a separate M22 is a change to the plan, listed.
     - function at ff_hot: the line rises 147 mV in 2 ms of standby; iq prints the
       enhancer's rest current (160 nA at tt, 70 C).
   * - 15
     - MR runs out of saturation at the hot corners, so the pair current moves across
       the window and the common-mode rejection falls.
     - medium
     - None yet; a replica bias for MR is a change to the plan. Making MR 100/2
       instead raised every hot gain error (1.62 to 2.55 %).
     - budget: MR's Vds is 20 to 63 mV at ff_hot, flagged.
   * - 16
     - Off and standby are not "nothing": vdd/Rw flows in both, and the pair passes
       current in off with its wells forward-biased.
     - low
     - Stated in the mode table of the datasheet when it is written.
     - function prints the standby current: 1.32 uA at tt.

Third round
-----------

The plan's own second review (shared with the plan as its design review, second round)
found eleven faults in the first cut and in the revised plan. They are numbered 11 to
21 there, and we keep those numbers here, so they differ from the project's second
round above. The third revision of the plan carries their fixes, and the second
transistor cut implements it. Figures are from ``signoff run signoff/ataslewbuffer.toml``
and ``make crossings`` on the schematic of the commit that added this round, and from
``python3 budget/budget.py`` where named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and our figure
   * - 11
     - The enhancer was triggered from x3, so a steady sourced load parked the loop at
       the trip and it oscillated (-58 degrees at tt, 4.7 nF, 1 uA).
     - high
     - M19 is a copy of the load diode M7 on x1a. The boost is M20D's current times
       fixed ratios (50 and 20), so it is bounded by 1000 times I18.
     - loop_gain: with 1 uA sourced the margin is at least 46.9 degrees (sf_cold,
       4.7 nF), with 1 uA sunk at least 77.3, and M22 stays within 3 nA of its rest
       current. Project rows pm_source_1u and pm_sink_1u.
   * - 12
     - Three corners missed the lvt PMOS extremes (sf, fs).
     - high
     - sf_cold and fs_hot are corners four and five.
     - Every row at five corners in the sign-off. Worst slew 1.10 V/ms (sf_cold),
       worst gain error 0.87 % (fs_hot).
   * - 13
     - Standby and off clamps won by ratio, and the wake kicked the held line by up to
       174 mV.
     - high
     - The probe branch and M15's branch have series switches (MS18, MS), so the n19,
       d21 and g13 clamps fight leakage only. The x3 clamp acts in standby, and a
       switched diode holds x3 in off.
     - function, with the input 100 mV above and below the held line: wake glitch at
       most 6.9 mV at the five corners (project row wake_glitch) and 11.0 mV at fs,
       0.55 V, 0 C, listed. The nw14 clamp still rests on its strength against Rw in
       standby (fourth round).
   * - 14
     - Off drew 0.66 uA at tt through Rw and the clamps.
     - medium
     - In off the nw14 clamp is released and nw14 follows x3, so no path from vdd
       through Rw remains.
     - function: off supply 82 nA at tt against the project's 50 nA, listed with four
       attempts (design notes, off-mode supply current).
   * - 15
     - M22 (320/0.5) and M14 leak with their gates at vdd; the held line rose 147 mV in
       2 ms of standby at ff_hot.
     - high
     - M21 M22 at L = 1 um; M14 sized for the sf_cold pull-up and no wider.
     - function prints the standby droop on 4.7 nF: -169 mV at ff_hot and -269 mV at
       fs_hot (the line rises), 3.4 to 8.7 mV at the other corners. iq prints the
       enhancer's rest current: 368 nA at ff_hot, 1.12 uA at fs_hot (slew bench).
   * - 16
     - Gain error 1.49 % at fs_hot; A0 37.9 dB at ff_hot.
     - high
     - M22 leaks six times less at L = 1 um; M17 scaled with M14; a larger share in
       the cross-coupled loads raises A1.
     - gain_error: 0.87 % worst (fs_hot), every crossing met. loop_gain prints A0:
       40.2 dB at fs_hot and 45.1 dB at tt, 4.7 nF.
   * - 17
     - The x1a trigger fades before the 90 % point, so the enhancer cannot carry the
       weak corners.
     - high
     - M14 at 560/1 alone gives at least 5 uA at sf_cold with 20 mV of error.
     - budget: I14 is 5.5 uA at 20 mV and 6.7 uA at 60 mV at sf_cold; 0.68 V/ms with
       M14 alone, 0.95 V/ms with the boost 3 sigma late. slew: 1.10 V/ms at sf_cold,
       the enhancer's share 34 %, the error at half release 42 mV.
   * - 18
     - A steady 3 uA sourced at the cold corners needs more than M14 gives below the
       trip, so the enhancer would conduct in DC.
     - high
     - Rated steady load 1 uA sourced or sunk; the enhancer's gain is bounded.
     - loop_gain: with 3 uA sourced M22 stays at 1 to 9 nA at tt, ss_cold and sf_cold,
       and the margin is 17.5 degrees at ss_cold, 4.7 nF (printed, no row), because
       M17 is then cut off.
   * - 19
     - The leakage of finding 15 cannot be clamped, so standby cannot hold the line at
       fs_hot.
     - high
     - The droop is printed per corner and stated in the datasheet.
     - function at fs_hot keeps its standby and wake; the line rises by 269 mV over
       2 ms there.
   * - 20
     - A switch in M15's source costs pull-up drive, and a switch at x3's level puts the
       nw14 pole into the crossover band.
     - medium
     - MS (60/0.5, gate act) at M15's source; no switch at x3's level.
     - 0.72 mV across MS at the peak of I15 at ss_cold (design notes). loop_gain: the
       nw14 pole is 61.7 kHz at sf_cold and 64.2 kHz at ss_cold, against a
       7.5 kHz unity-gain frequency.
   * - 21
     - Opening Rw's path leaves about 0.16 uA of PMOS leakage in off at tt.
     - medium
     - An off-current line per leaking device.
     - budget: 79 nA at tt with the line and the input at mid-supply, of which M14
       65 nA, the vbp clamp 4.9 nA, M1 and M2 1.7 nA each, M22 1.9 nA.

Fourth round
------------

The second transistor cut changed the plan in a few places while it was sized: M21 and
M22 share a well (nw22) that M20W pulls down during a boost, the wake hold is gone,
M15's branch has a series switch, the nw14 clamp acted in standby only, and a switched
diode held x3 in off. One reader who had no part in the design got the specification,
the plan and a list of these changes, with no netlist, and worked cases through them
with single-device and small-circuit runs of its own on the kit's models. Its figures
are its own; the last column gives ours, on the extracted layout unless it says
otherwise, from ``signoff run signoff/ataslewbuffer.toml`` at the commit that added
this round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and our figure
   * - 22
     - In off the nw14 clamp was released and nw14 followed x3 to a diode drop above
       vss, so M14 conducted with its gate at vdd. It sourced 7.6 uA into a line held
       at mid-supply at fs_hot, and 72 nA at tt, which drove a free line to 449 mV.
     - high
     - The nw14 and x3 clamps hold in off as well as in standby, and the switched
       diode on x3 is removed. Off then draws vdd/Rw.
     - function: off supply 425 nA at tt against the project's 50 nA, listed. The
       output is high impedance in off up to the leakage of finding 23.
   * - 23
     - With their gates and wells at vdd, M14 and M22 leak 0.73 and 0.96 uA at fs_hot,
       so a held 4.7 nF line drifts at about 0.36 V/ms. The leakage per um at fs_hot
       equals the drive per um at sf_cold at any length.
     - medium
     - None by size. The hold current is printed per corner, and the datasheet
       states it.
     - function prints the standby and off leakage into the held line at every
       corner, and the standby droop on 4.7 nF.
   * - 24
     - At sf_cold g13 sits at 47 mV at rest, so the pull-up mirror is saturated and
       M14's peak comes from its well, whose forward bias passes the plan's 0.3 V.
     - high
     - None in this cut. The rising slew holds (1.06 V/ms at sf_cold, extracted), and
       the pull-up row holds M14's own peak to 5 uA. A wider or shorter M13 would
       lower the rest current and M17 with it, and is left for a later cut.
     - slew_probe: M14's peak 7.5 uA at sf_cold (schematic), row pullup_m14.
   * - 25
     - The margin with 1 uA sourced is under 45 degrees at sf_cold and ss_cold,
       because the x3 pole sits 2.2 to 2.4 times above the unity-gain frequency.
     - high
     - M11 wider, the PMOS mirror at 20:22.5 and Cc smaller; the x3 pole trades
       against the gain error at fs_hot (design notes).
     - loop_gain: 43.9 degrees at sf_cold, 4.7 nF, listed; the x3 pole 3.1 to 3.6
       times the unity-gain frequency at rest.
   * - 26
     - The enhancer's incremental transconductance at its steepest point is 130 to
       320 uS referred to the input, against a loop Gm of about 290 uS, and its path
       has a pole near 13 to 15 kHz, because the M20D bound scales with I18, which
       runs 2 to 6 times high at fs_hot.
     - medium
     - None in this cut. With a steady load the enhancer stays at rest (row
       enhancer_load); a test that parks it at its steepest point is not built yet.
     - probe: M22's current with 1 uA sourced over its rest current at most 1.12
       (schematic). Not run: the loop gain with the enhancer parked part-tripped.
   * - 27
     - In standby nw14 is set by MCW against Rw, a ratio; it sits at 7 mV at sf_cold
       and 24 mV at ss_cold, and the path draws about 0.42 uA at tt.
     - low
     - Accepted: at the cold corners M14 leaks under 2 nA whatever its well does.
       The current is counted in the standby current.
     - function prints the standby supply current (2.4 uA at tt, schematic, before
       this round's fix).
   * - 28
     - The plan's single-device figures for the lvt devices at 0.45 V and 0 C are 2.5
       to 3.7 times optimistic for the PMOS.
     - low
     - None in the project: the clamps are sized by their own runs, not from that table.
     - Not rerun here.

Fifth round
-----------

The plan's design review, third round, ran the drawn and extracted buffer on cases next
to its rows and reported nine findings. They are numbered 22 to 30 there, and we keep
those numbers, so they differ from the fourth round above. The plan's fourth revision
carries their fixes. Figures are from ``signoff run signoff/ataslewbuffer.toml`` and
``make crossings`` on the extracted layout of the commit that added this round, unless
a testbench run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and our figure
   * - 22
     - THD on the transistors, on the stretch row's stimulus, was 1.5 to 2.5 %,
       with H2 dominant, while the model gave 0.04 to 0.38 %.
     - high
     - A thd testbench on the transistors and a project row at 1 %. The output stage
       was resized for loop gain (loads M3 M4 60/4, M7 M8 20/4, M15 8/4, M13 8.5/1,
       M11 7/2). The pull-down, a copy of the x3 diode, stays linear in the x3
       current while the pull-up is exponential, so H2 remains.
     - thd_transistors: 0.95 to 1.53 % (ss_cold), listed in signoff/pending with
       three recorded attempts (design notes).
   * - 23
     - The model agrees with the transistors only on its fitted case (falling edge,
       4.7 and 22 nF, overshoot, THD).
     - high
     - x3 as a node of the model that M17 follows, each side fitted where the loop
       uses it, M10's pull fading near vss, and a bias memory fitted to fast falls of
       the held output (design notes, Verilog-A model beyond its fitted case).
     - model testbench, signoff run (extracted): slew errors at most 9.7 % at 4.7,
       10 and 22 nF, both edges (model_fall, model_load_slew); overshoot at 4.7 nF
       6.6 to 12.4 mV (transistors) against 7.2 to 11.6 mV (model); THD agreement at
       most 0.54 (model_thd_agreement).
   * - 24
     - The gain-error row read half windows and hid a local peak (1.065 % at fs_hot
       over 5 % windows, 0.948 % as read).
     - high
     - The row reads every 10 %-of-vdd window in 1 % steps, with the whole window, in
       the worse direction (measure/gain_error.py, with tests on a bend inside a
       half window and a hysteresis loop). M22 is gone (finding 28), which took its
       leakage slope out of fs_hot.
     - gain_error: 0.45 % worst at the five corners (tt). Crossings: 1.92 % at fs,
       0.45 V, 70 C, listed with seven attempts on M11; every other crossing at most
       0.99 %.
   * - 25
     - The ibias pin sits near vss at sf_cold and near vdd at fs_hot, where a
       system's current sink loses its current.
     - medium
     - The compliance is printed and stated in the datasheet's pin table. A testbench
       variant, bias_nmos, draws the 200 nA through a 4/4 kit NMOS mirror.
     - gain_error prints the pin over the window: 8.8 to 69 mV above vss at sf_cold,
       7.9 mV under vdd at fs_hot. bias_nmos at sf_cold: pin 47 mV, 159 nA drawn,
       rising slew 1.03 V/ms (1.18 with the ideal source).
   * - 26
     - Iq and UGF move with the input level; the iq row reads mid-supply only.
     - medium
     - iq prints 30 % and 70 % beside mid-supply, with a project row over the window;
       loop_gain prints A0 and UGF at 30 and 70 %.
     - iq_window: 2.87 uA at tt, 70 C, 30 % input (limit 3). UGF at 4.7 nF with the
       input at 30 %: 29 kHz at ff_hot and 57 kHz at fs_hot, only 2 and 1.4 times
       under the x3 pole (59 kHz) and the nw14 pole (79 kHz) there, so the plan's
       fourfold spacing is not met at the bottom of the window. The margin there is
       still 60.7 degrees or more (loop_gain, project row pm_window).
   * - 27
     - Standby and off do not hold a line at 70 C, and the wake-glitch row hid an
       82 to 173 mV lift.
     - medium
     - function prints the drift of a released 4.7 nF line over standby and over off,
       and runs at 0 and 70 C at every corner (project row function_temperature).
       The datasheet's hold table gives both temperatures.
     - Drift over off: 21 mV at tt, 27 C, 3.7 mV at tt, 70 C, 151 mV at ff_hot and
       270 mV at fs_hot. Standby leakage at fs_hot fell from 1755 to 761 nA with M22
       gone.
   * - 28
     - The enhancer is not off at rest at the hot corners (M22's leakage), and
       standby draws more than active.
     - medium
     - The boost now goes through M14's gate (M20 pulls g13 down), so M21, M22 and
       their well steering are gone. Evaluated against the old enhancer first (design
       notes, boost through M14's gate). Standby current is unchanged.
     - probe prints the enhancer's rest current at every corner: 9.1 nA (sf_cold) to
       35 nA (fs_hot). enhancer_rest 12.8 nA mean and 3 sigma at tt.
   * - 29
     - Matching in the drawn cell: spines over one end of the pair, M5 M6 side by
       side, M7 M8 and M9 M10 apart, M20D narrower than M20's fingers.
     - medium
     - M5 M6 interdigitated with a common centroid, rows 1 and 2 aligned on the pair's
       axis, spines clear of the matched sets, M20 in fifty fingers of M20D's 1 um
       (layout notes).
     - LVS and DRC clean, 27,140 um2. offset 9.3 mV mean and 3 sigma.
   * - 30
     - Comments contradicted the devices, and the offset row never ran at 0.5 V.
     - low
     - The pair's W x L and M15's ratio and gate are stated beside the devices. A
       project row runs the offset at 0.5 V.
     - offset_nominal_supply: 8.7 mV mean and 3 sigma.

Sixth round
-----------

Moving the boost to M14's gate changed the plan, so one reader who had no part in the
design got the specification and the revised plan alone, with no netlist, and worked
cases through it on a stand-in circuit of kit devices (a tanh source for the pair, the
real mirror, output and enhancer devices). Its figures are its own; the last column
gives ours, on the extracted layout, from the runs named in the fifth round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and our figure
   * - 1
     - In standby and off at fs_hot and ff_hot, M14 leaks into the held line (124 to
       223 mV in the first ms on 4.7 nF), and no width of M14 helps, because its
       drive at sf_cold is only 3 to 9 times its leakage at fs_hot.
     - high
     - None in this cut. Keeping standby driven, or a sink that mirrors an M14
       dummy's leakage, would change the modes and is left open. The drift is
       printed per corner and stated in the datasheet.
     - function: standby drift on 4.7 nF 136 mV at ff_hot and 270 mV at fs_hot; the
       datasheet's hold table.
   * - 2
     - At sf_cold g13 rests within tens of mV of vss, so M20 has little headroom and
       the boost adds little there.
     - medium
     - Accepted: M14 carries sf_cold by itself, as the plan asks, and the boost is
       sized for the wake glitch instead.
     - slew: 1.18 V/ms at sf_cold. slew_probe: M14's peak 13.5 uA at sf_cold
       (schematic).
   * - 3
     - nw14 follows x3 to vss on a rising edge, so M14's well is forward biased by
       about 0.45 V, beyond the plan's 0.3 V.
     - medium
     - None in this cut; it was so before the change as well. The vertical PNP of a
       forward-biased well is not in the kit's MOS models and was not simulated.
     - Not run.
   * - 4
     - The plan's single-device table for 0 C holds figures of 27 C.
     - medium
     - The plan's table, not a device of ours: our clamps and M14 are sized by runs
       of the buffer at each corner.
     - The corners of the sign-off run at 0 C (ss_cold, sf_cold).
   * - 5
     - The g13 pole falls as M14 widens and would pass under four times the UGF.
     - low
     - M14 kept at 560/1. M13 at 8.5/1 lowers I13, which lowers that pole too.
     - phase_margin: 63.5 degrees at sf_cold, 4.7 nF; pm_source_1u 45.3 degrees.
   * - 6
     - The quiescent budget leaves out M13's ratio error at 70 C.
     - low
     - Counted by the iq rows at 70 C.
     - iq 2.65 uA at tt, 70 C; iq_window 2.87 uA.
   * - 7
     - Standby draws vdd/Rw between the nw14 and x3 clamps, and at sf_cold nw14 is
       held only at 30 mV.
     - low
     - As in the fourth round, finding 27: accepted and counted.
     - function prints standby_ua at every corner.

Plan review, fourth round
-------------------------

The plan's design review, fourth round, reviewed the landed buffer at the crossing fs,
0.45 V, 70 C and reported nine findings, numbered 31 to 39 there. We keep those
numbers. The plan's fifth revision carries their fixes. Our figures are from ``signoff
run signoff/ataslewbuffer.toml`` on the extracted layout of the commit that added this
round, from ``make crossings`` where a crossing is named, and from ``python3
budget/budget.py`` (schematic) where the budget is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and our figure
   * - 31
     - MR ran in triode at the fast hot corners with its well on inn, so the pair
       current followed the input (1152 to 397 nA per side at fs_hot).
     - high
     - Drain servo MG with MF's leakage holds the pin under MR's gate.
     - pair_spread row (iq_schematic): 4.5 % at fs_hot; budget: 1486 to 1422 nA at
       fs_hot.
   * - 32
     - The class-AB mirrors were not matched in length or headroom.
     - high
     - M11 at M17's 1 um, M13 and M14 both at 1.5 um. M13 keeps 75 mV of |Vgs| at
       fs_hot, under 3 thermal voltages, so the ratio's drift is read instead.
     - budget: I14/I13 66.6 to 63.7 and I17/I11 58.9 to 64.0 over the window at
       fs_hot.
   * - 33
     - The x3 surplus followed the 0.1 V between x2 and x3, not the 8:9 ratio.
     - medium
     - M5 M6 at W/L 25, so M5 keeps about 145 mV at fs_hot. I11/I10 is still 0.15 to
       0.22, above the ratio's 0.125, because the loop sets I11 from M14's rest
       current through I17/I11; it no longer follows the input level by more than
       the output devices' |Vds| does.
     - budget: I11/I10 at every corner and level.
   * - 34
     - Gain error 1.92 % at fs, 0.45 V, 70 C.
     - high
     - Follows from 31 to 33.
     - gain_error: at most 0.39 % at the five corners (fs_hot) and 0.50 % at every
       crossing (fs, 0.45 V, 70 C), from 1.92 % before (doc/crossings.rst).
   * - 35
     - No phase-margin headroom to buy gain.
     - high
     - x left at 0.49 to 0.60. A step to 61/4 with 19/4 was tried and lost the
       margin with 1 uA sourced (44.2 degrees extracted).
     - pm_source_1u, a0_mid, a0_window and hysteresis rows.
   * - 36
     - THD on the transistors 0.95 to 1.53 %.
     - medium
     - Not met. Attempts in the design notes (THD after the bias and mirror change).
     - thd_transistors: 1.50 % at sf_cold, 1.01 % at tt, 0.04 % at fs_hot; listed in
       signoff/pending.
   * - 37
     - The model does not hold beyond its fitted case.
     - high
     - The model was refitted to the circuit that now stands, with the structure
       of finding 23's fix.
     - model_fall 5.96 % (tt), model_load_slew 9.67 % (fs_hot), model_thd_agreement
       0.54 (ff_hot), model_slew 4.35 % (tt), signoff run (extracted); the crossing
       run's figures are in doc/crossings.rst.
   * - 38
     - Held-out mode sequence: the line lifts in standby at the hot corners, and off
       draws 0.6 uA at tt.
     - medium
     - No change. off_supply stays listed.
     - off_supply row at tt.
   * - 39
     - The pair's floor at zero |Vgs| exceeds 200 nA at the fast hot corners.
     - high
     - ML's leakage, copied four times by MLS, rides on MR's 200 nA.
     - budget: MR's |Vgs| 23 mV or more at fs_hot, 30 % input.

Seventh round
-------------

The bias servo, the leakage floor and the matched mirrors changed the architecture, so
one reader who had no part in the change got the specification, the plan, a note of the
change and the changed cells, and worked cases through them with testbenches of its own
(schematic, the kit's corner files, no wire loads). Its figures are its own; the last
column gives ours.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and our figure
   * - 1
     - The servo of MR, MG and the pin is poorly damped: a 20 % step of the bias
       current with 50 pF on the pin rang at 8.5 kHz with 73 % overshoot at tt, 70 C.
     - high
     - CB1 and CB2 (2 x 22 x 30 um MIM) from vg to the pin.
     - bias_step testbench and the bias_overshoot row, 20 pF on the pin.
   * - 2
     - Off draws 431 nA at tt through the nw14 clamp, Rw and the x3 clamp.
     - medium
     - None. The suggested PMOS switch in Rw's branch sits at x3's level in active
       mode, where it has too little drive (plan, second round, finding 20).
     - off_supply row, listed in signoff/pending.
   * - 3
     - Iq at tt, 70 C has little margin (2.89 uA at 30 % input), because the leakage
       floor adds 66 nA to MR.
     - medium
     - Not changed: ML at L of 2 um would leak less at tt, 70 C relative to fs_hot,
       but was not tried in this round.
     - iq and iq_window rows at tt, 70 C.
   * - 4
     - M15 has 31 mV of |Vds| at sf_cold and 67 mV at ss_cold, not the 100 mV of the
       plan, and the cell comment claimed 94 mV.
     - medium
     - M13 moved to 14/1.5 (44 mV at sf_cold); a wider M13 cost the margin with 1 uA
       sourced (design notes). The comment now gives the figure.
     - Listed in signoff/pending; slew row at sf_cold.
   * - 5
     - With a kit NMOS sink at sf_cold the pin sits at 28 to 75 mV and the pair
       current falls 29 % across the window.
     - low
     - None in this round: the pin can never rise above vg, as it could not before the
       change. The datasheet states the compliance.
     - bias_nmos testbench at sf_cold (printed, no row).
