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
    smaller of the rising and the falling rate.

Pull-up on the rising step
    ``i14_peak_ua`` and ``i22_peak_ua`` are the largest drain currents of M14 and
    M22 between the rising input edge and the falling one. ``enhancer_share_pct``
    is the charge that M22 delivers between t10 and t90 of the rising step, over the
    charge that M14 and M22 deliver together in the same interval.
    ``error_half_boost_mv`` is v(inp) - v(out) at the first sample where M22 reaches
    half its peak, interpolated, and ``error_half_release_mv`` the same where M22
    last falls below half its peak. ``overshoot_rise_mv`` is the largest output
    above the final level of the rising window, and ``enhancer_rest_na`` the sum of
    the currents of M18, M21 and M22 just before the rising edge.

Settling time
    The time from the input edge until the output last leaves the final level
    plus or minus 1 % of the step. A window whose last 2 % is still outside the band
    has not settled, and the measurement fails.

Gain error
    The unity-gain transfer is swept up and then down from 25 % to 75 % of vdd
    (DC, 2 mV steps) through the 100 kohm source. We fit vout against the source
    voltage by least squares over 30 % to 70 % of vdd and over each half of that
    window, and take the largest of the three values of abs(slope - 1), in percent,
    so that a bend at either end cannot hide in the whole-window fit. The worse sweep
    direction counts. The input current's drop across 100 kohm is part of the error.
    The hysteresis is the largest difference between the up and down sweeps at equal
    input.

Quiescent current
    The mean supply current from 2 to 3 ms of a transient at mid-supply, less the
    mean current that the output delivers into the electrode load. The 200 nA drawn
    from ibias is part of it.

Tracking error
    In the function testbench, out - inp sampled 50 us before each input step, before
    standby and at the end of the run; ``track_error_mv`` is the largest magnitude.
    ``wake_glitch_mv`` is the largest abs(out - inp) in the first millisecond after
    en returns high, which includes the standby droop, and ``standby_droop_mv`` is
    the fall of out over the 2 ms standby interval.

Loop gain
    Middlebrook's double injection at the inn pin: a 0 V source in series from out
    to inn in one copy of the closed buffer and a current source into inn in a
    second copy at the same operating point, one AC analysis, and
    T = (Tv Ti - 1)/(Tv + Ti + 2). ``x3_pole_hz`` is the 3 dB frequency of v(x3)
    over v(x1a) - v(x1b), and ``nw14_pole_hz`` that of v(nw14) over v(x3).
    ``pm_source_1u_deg`` and ``pm_sink_1u_deg`` repeat the phase margin with the
    output sourcing or sinking a steady 1 uA, and ``pm_*_3u_deg`` with 3 uA. Each
    ``enhancer_*_na`` is M22's current at the operating point of that load.

Offset
    The output less the input at mid-supply, from an operating point, for each
    mismatch sample. The same run prints the supply current (less the 10 Mohm
    line leakage) and M22's rest current of that sample.
