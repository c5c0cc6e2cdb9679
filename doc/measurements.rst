Measurements
============

The testbenches print each figure under the name that the locked limits give it. The
waveform figures are taken by the ``measure`` package, which the post-scripts
``benches/slew_post.py`` and ``benches/gain_error_post.py`` call on the files that
ngspice writes with ``wrdata``. ``make test`` runs its tests.

Definitions
-----------

Slew rate
    The average slope between the 10 % and 90 % crossings of the output step,
    0.8 times the step over t90 - t10. The step runs from the output at the input
    edge to the mean of the last 2 % of the window, and t90 is the first 90 %
    crossing after t10, so ringing does not lengthen it. ``slew_min_vpms`` is the
    smaller of the rising and the falling rate. The slew testbench also prints
    ``iq_ua``, the supply current over the 0.2 ms before the first edge less the
    line's 10 Mohm leakage, so the quiescent current is printed at every corner and
    not only at tt, where the iq row holds it.

Device probes
    The extraction renumbers the devices, so the testbenches of the rows run the
    buffer alone and two testbenches probe the schematic copy
    ``ataslewbuffer_schematic`` (``make twin``): ``slew_probe`` on the same step as
    ``slew``, and ``probe`` from operating points and a .noise run. ``probe`` prints
    the pair current, the enhancer's rest current, the noise of R1 R2 and of the pair
    referred to the input (the run fails if R1 R2 show none), and M20's current with
    1 and 3 uA sourced or sunk (``enhancer_*_na``). ``enhancer_load_ratio`` is M20's
    current with 1 uA sourced over its rest current.

Pull-up on the rising step
    From ``slew_probe``. ``i14_peak_ua`` and ``i20_peak_ua`` are the largest drain currents of M14 and
    M20 between the rising input edge and the falling one. M14 carries the whole
    pull-up, and M20's share of the diode current I13 is taken as the boosted share of
    I14, so ``enhancer_share_pct`` is the charge of I14 I20/I13 between t10 and t90 of
    the rising step, over the charge of I14 in the same interval.
    ``error_half_boost_mv`` is v(inp) - v(out) at the first sample where M20 reaches
    half its peak, interpolated, and ``error_half_release_mv`` the same where M20
    last falls below half its peak. ``enhancer_rest_na`` is the sum of the currents
    of M18 and M20 just before the rising edge. ``overshoot_rise_mv``, printed
    by ``slew``, is the largest output above the final level of the rising window.

Settling time
    The time from the input edge until the output last leaves the final level
    plus or minus 1 % of the step. A window whose last 2 % is still outside the band
    has not settled, and the measurement fails.

Gain error
    The unity-gain transfer is swept up and then down from 25 % to 75 % of vdd
    (DC, vdd/250 steps) through the 100 kohm source. We fit vout against the source
    voltage by least squares over 30 % to 70 % of vdd and over every window of 10 %
    of vdd from 30 % to 70 % in steps of 1 % of vdd, and take the largest
    abs(slope - 1), in percent, so that a bend anywhere in the window counts at full
    weight. The worse sweep direction counts (``gain_error_up_pct`` and
    ``gain_error_down_pct`` are each direction's worst). ``gain_error_whole_pct`` is
    the whole-window fit alone, and ``worst_window_from_pct`` and
    ``worst_window_to_pct`` give where the worst window lies, in percent of vdd. The
    input current's drop across 100 kohm is part of the error. The hysteresis is the
    largest difference between the up and down sweeps at equal input.

Bias pin
    The same sweep records v(ibias). With the source from 30 % to 70 % of vdd,
    ``ibias_low_mv`` is the pin's lowest voltage above vss, ``ibias_high_mv`` its
    highest, and ``ibias_below_vdd_mv`` its least distance under vdd. ``bias_nmos``
    draws the 200 nA through a kit NMOS mirror (4/4, reference from ground) and prints
    the pin voltage, the sink's current, the quiescent current and the 10-90 % slews
    as ``slew`` measures them.

Harmonic distortion
    ``thd`` drives the buffer from a 500 Hz, 200 mVpp sine at mid-supply through the
    100 kohm source into 10 nF for 12 ms. Over the last four periods the output is
    resampled uniformly and the amplitudes of harmonics 1 to 9 are read, one FFT bin
    each. ``thd_pct`` is the root sum of squares of harmonics 2 to 9 over the
    fundamental, and ``h2_pct`` and ``h3_pct`` are the two largest terms alone.
    ``error_high_mv`` and ``error_low_mv`` are the peaks of inp - out over the same
    periods.

Quiescent current
    The mean supply current from 2 to 3 ms of a transient at mid-supply, less the
    mean current that the output delivers into the electrode load. The 200 nA drawn
    from ibias is part of it. Two more copies in the same run hold the input at 30 %
    and 70 % of vdd (``iq_30_ua``, ``iq_70_ua``), and ``iq_window_ua`` is the largest
    of the three.

Tracking error
    In the function testbench, out - inp sampled 50 us before each input step, before
    standby and at the end of the run; ``track_error_mv`` is the largest magnitude.
    Three wakes are judged, one on the 10 nF run and two on a 4.7 nF copy whose
    input moves 100 mV up, then down, during standby. For each, the excursion of
    the line beyond both its value at the wake edge and its value 1.95 ms later is
    taken, so a monotonic slew to a new input counts as none, and
    ``wake_glitch_mv`` is the largest. ``standby_droop_mv`` is the fall of the
    4.7 nF line over the first 2 ms of standby with the input on it (negative where
    the line rises). ``standby_drift_mv`` is the largest move of that released line
    from its value at the start of either standby interval (3 to 7 ms with the input
    on the line and then 100 mV above it, 9 to 11 ms with the input 100 mV below),
    and ``off_drift_mv`` the same for a fourth copy, 4.7 nF, settled at mid-supply
    and then off from 3 to 7.5 ms with the bias source off and the input 100 mV
    above and then below the line. The electrode's 10 Mohm stays in place, so a line
    at mid-supply also falls by about 5 mV/ms of its own.

Standby and off
    A third copy holds its line at mid-supply with a source, with the input 100 mV
    above and then below it, in standby and then in off, where the 200 nA bias
    source is off as well. ``standby_leak_*_na`` and ``off_leak_*_na`` are the mean
    currents that the buffer drives into the line (positive upwards) over the last
    0.5 ms of each interval, and ``standby_ua`` and ``off_supply_na`` the larger of
    the two supply currents of each mode.

Loop gain
    Middlebrook's double injection at the inn pin: a 0 V source in series from out
    to inn in one copy of the closed buffer and a current source into inn in a
    second copy at the same operating point, one AC analysis, and
    T = (Tv Ti - 1)/(Tv + Ti + 2). ``x3_pole_hz`` is the 3 dB frequency of v(x3)
    over v(x1a) - v(x1b), and ``nw14_pole_hz`` that of v(nw14) over v(x3).
    ``pm_source_1u_deg`` and ``pm_sink_1u_deg`` repeat the phase margin with the
    output sourcing or sinking a steady 1 uA, and ``pm_*_3u_deg`` with 3 uA.
    ``a0_30_db``, ``a0_70_db``, ``ugf_30_hz``, ``ugf_70_hz``, ``pm_30_deg`` and
    ``pm_70_deg`` repeat the gain at 1 Hz, the unity-gain frequency and the phase
    margin with the input at 30 % and 70 % of vdd, at the run's own load, and
    ``pm_window_deg`` is the least margin of the three levels.

Offset
    The output less the input at mid-supply, from an operating point, for each
    mismatch sample. The same run prints the supply current less the 10 Mohm line
    leakage. ``probe`` prints the schematic's offset beside the enhancer's rest
    current of the same sample (``offset_schematic_mv``, ``enhancer_rest_na``).

Model
    ``benches/model.py`` compiles the Verilog-A model and runs the decks of
    ``benches/model/`` on the drawn buffer at the corner: the output current and x3
    against the input error from -vdd/2 to vdd/2 with out and inn held at mid-supply
    (sweep), the transadmittance to x3 and the output conductance at the error of zero
    output current (ac), a current injected into x3 and input steps with the output held
    (x3), falls of the held output by 20, 30 and 40 % of vdd with the error held, sinking
    and sourcing, against the final levels held from the start, and a rising ramp
    (level), the closed-loop transfer over 30 to 70 % of the supply, and the supply and
    leakage currents of each mode. The zero crossing gives the rest error; the x3
    injection gives the diode (i3, v3, nvt3), M17's ratio r17, M14's well slope vbody,
    x3's capacitance and the well's pole; the phase to x3 less that of x3's own impedance
    gives fp2, and the held-output steps give ve2 and M10's pull limit ix3n. Each side
    of the sweep is fitted on its own to limit*tanh((base + g e + k e^2)*gain/limit),
    by a search over the limit with g and k by weighted least squares, neither clipped:
    the falling side as the current that charges x3, the rising side as M14's current
    on the x3 that M10's pull leaves (vx, fitted to x3 near vss). The falls give vcm,
    pcm and tfall from ln(I/I0) = (fall*exp(-t/tfall)/vcm)^pcm over the three falls
    from 4 us after the edge, the ramp's dip gives trise, and memory.sp runs the model
    at powers qpu from 0 to 6 to match the sourced current after the falls, averaged
    over 15 to 100 us. The offset polynomial comes from the closed-loop transfer, less
    the error that the gain and the line's 10 Mohm leave.
    ``slew_{rise,fall}[_4n7,_22n]_error_pct`` are the magnitudes of the model's 10-90 %
    slew over the transistors' less one, on one 200 mV step at mid-supply that feeds
    both through their own 100 kohm into 10, 4.7 and 22 nF; ``slew_load_error_pct`` is
    the largest at 4.7 and 22 nF. ``overshoot_4n7[_model]_mv`` is the largest excursion
    beyond the settled level after either edge at 4.7 nF. ``thd_pct`` and
    ``thd_transistors_pct`` are the THD of the model's and the transistors' outputs on
    the same 500 Hz, 200 mVpp sine through 100 kohm into 10 nF, over the last four
    periods of a 12 ms record, from harmonics 2 to 9 of a resampled record;
    ``thd_agreement`` is their difference over 25 % of the transistors' THD, or over
    0.1 % where theirs is under 0.4 %. ``ugf_*_khz`` and ``pm_*_deg`` come from an AC run with the loop opened at
    inn for AC alone (1 GH from out, 1 F to the test source).

