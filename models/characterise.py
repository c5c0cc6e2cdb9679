import math

import numpy as np

from measure.common import MeasureError

LINE_LEAKAGE_OHM = 10e6  # leakage resistor of the electrode load in benches/fixture.spice
LIMIT_SPAN = np.geomspace(1.0, 30.0, 121)  # trial limits, as multiples of the largest current seen
SLOPE_SPAN = np.geomspace(0.01, 0.2, 191)  # trial diode slopes, V per e-fold


def finite_rising(name, scale, *columns):
    scale = np.asarray(scale, dtype=float)
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if scale.size < 3 or any(array.shape != scale.shape for array in arrays):
        raise MeasureError(f"{name}: too few points or columns of unequal length")
    if not all(np.all(np.isfinite(array)) for array in [scale, *arrays]):
        raise MeasureError(f"{name}: a value is not finite")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{name}: the scale does not rise")
    return scale, arrays


# TRANSCONDUCTANCE CURVE

def rest_error(error, source):
    """Input error at which the sourced output current crosses zero, falling with the error."""
    error, (source,) = finite_rising("transconductance", error, source)
    sign = np.sign(source)
    crossings = np.flatnonzero((sign[:-1] < 0) & (sign[1:] >= 0))
    if crossings.size != 1:
        raise MeasureError(f"transconductance: {crossings.size} zero crossings of the output current, not one")
    index = int(crossings[0])
    share = -source[index] / (source[index + 1] - source[index])
    return error[index] + share * (error[index + 1] - error[index])


def fit_side(error, current, base=0.0, gain=1.0, floor=None):
    """Limit, slope and second-order term of current = limit*tanh((base + g*error + k*error^2)*gain/limit).

    error and current are one side of a curve, the error as a magnitude from the rest point.
    base is the current there, and gain an array or number that scales the drive at each point.
    Both terms are free in sign. Each point counts by its error over its current plus floor,
    so the points near rest, which set the slope there, weigh as much as those at the limit.
    """
    error, (current,) = finite_rising("side", error, current)
    gain = np.broadcast_to(np.asarray(gain, dtype=float), error.shape)
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0) or not math.isfinite(base):
        raise MeasureError("side: a gain that is not finite and positive, or a base that is not finite")
    if np.any(error < 0):
        raise MeasureError("side: a negative error")
    if np.any(current <= 0):
        raise MeasureError("side: a current of the wrong sign")
    if floor is None:
        floor = 0.05 * float(current.max())
    weight = 1 / (current + floor)
    design = np.column_stack([error, error**2])

    best = None
    for limit in LIMIT_SPAN * current.max():
        inside = current < 0.97 * limit
        if np.count_nonzero(inside) < 3:
            continue
        drive = limit * np.arctanh(current[inside] / limit) / gain[inside] - base
        # weighted in the current, through the slope of tanh at each point
        slope = weight[inside] * gain[inside] * (1 - (current[inside] / limit) ** 2)
        (g, k), *_ = np.linalg.lstsq(design[inside] * slope[:, None], drive * slope, rcond=None)

        model = limit * np.tanh((base + g * error + k * error**2) * gain / limit)
        misfit = float(np.sqrt(np.mean(((model - current) * weight) ** 2)))
        if best is None or misfit < best[3]:
            best = (float(limit), float(g), float(k), misfit)
    if best is None:
        raise MeasureError("side: no trial limit leaves three points below it")
    return best


# X3 NODE

def x3_diode(injected, level, top):
    """Rest current i3, rest level v3 and slope nvt3 of the x3 diode, i = i3*exp((v - v3)/nvt3).

    injected is the current fed into x3 with the input at rest, and level the x3 voltage it
    gives. Points above top, the highest x3 level the transconductance sweep reached, are left out.
    """
    injected, (level,) = finite_rising("x3 diode", injected, level)
    if not (injected[0] < 0 < injected[-1]):
        raise MeasureError("x3 diode: the injected current does not span zero")
    rest = float(np.interp(0.0, injected, level))
    used = (injected > 0) & (level <= top)
    if np.count_nonzero(used) < 3:
        raise MeasureError("x3 diode: fewer than three points above rest")
    fed, rise = injected[used], level[used] - rest
    if np.any(rise <= 0):
        raise MeasureError("x3 diode: x3 does not rise with the injected current")

    best = None
    for slope in SLOPE_SPAN:
        shape = np.exp(rise / slope) - 1
        current = float(np.sum(shape / fed) / np.sum((shape / fed) ** 2))
        misfit = float(np.sqrt(np.mean((current * shape / fed - 1) ** 2)))
        if best is None or misfit < best[3]:
            best = (current, rest, float(slope), misfit)
    return best


def output_devices(injected, level, source, i3, v3, nvt3, rounds=4):
    """M17's ratio r17 to the x3 diode and M14's well slope vbody, from the x3 injection run.

    The output is held, so source = irest*exp((v3 - level)/vbody) - r17*i3*exp((level - v3)/nvt3)
    with irest = r17*i3: r17 comes from the points above rest and vbody from those below it,
    where x3 is still above vss. The two are solved in turn.
    """
    injected, (level, source) = finite_rising("output devices", injected, level, source)
    if not all(math.isfinite(value) and value > 0 for value in (i3, nvt3)):
        raise MeasureError("output devices: a diode parameter is not finite and positive")
    diode = i3 * np.exp((level - v3) / nvt3)
    above = (injected > 0) & (level > v3)
    below = (injected < 0) & (level < v3 - 2 * nvt3) & (level > 0)
    if np.count_nonzero(above) < 3 or np.count_nonzero(below) < 3:
        raise MeasureError("output devices: fewer than three points on a side of rest")

    vbody = 0.1
    for _ in range(rounds):
        column = diode[above] - i3 * np.exp((v3 - level[above]) / vbody)
        r17 = float(np.sum(-source[above] * column) / np.sum(column**2))
        if r17 <= 0:
            raise MeasureError("output devices: the output does not sink more as x3 rises")
        boost = (source[below] + r17 * diode[below]) / (r17 * i3)
        if np.any(boost <= 1):
            raise MeasureError("output devices: M14 does not gain as x3 falls")
        fall = v3 - level[below]
        vbody = float(np.sum(fall * fall) / np.sum(fall * np.log(boost)))
    return r17, vbody


def node_capacitance(frequency, magnitude, phase):
    """Capacitance of a node from its impedance, Im(1/Z)/omega over the top decade of the run."""
    frequency, (magnitude, phase) = finite_rising("node impedance", frequency, magnitude, phase)
    top = frequency >= frequency[-1] / 10
    if np.any(magnitude <= 0):
        raise MeasureError("node impedance: a magnitude is not positive")
    if np.any(phase[top] > -60):
        raise MeasureError("node impedance: the top decade is not capacitive (phase above -60 degrees)")
    admittance = np.exp(-1j * np.radians(phase[top])) / magnitude[top]
    return float(np.mean(admittance.imag / (2 * math.pi * frequency[top])))


def discharge_limit(time, level, i3, v3, nvt3, capacitance, floor):
    """Largest current that drains x3 after a rising input error, while x3 is above floor."""
    time, (level,) = finite_rising("x3 step", time, level)
    used = level > floor
    if np.count_nonzero(used) < 3:
        raise MeasureError("x3 step: fewer than three points above the floor")
    mirror = capacitance * np.gradient(level, time) + i3 * np.exp((level - v3) / nvt3)
    drain = i3 - float(mirror[used].min())
    if drain <= i3:
        raise MeasureError("x3 step: x3 is never drained")
    return drain


# SMALL SIGNAL

def phase_drop_45(frequency, phase):
    """Frequency at which the phase has fallen 45 degrees from its value at the lowest frequency."""
    frequency, (phase,) = finite_rising("transadmittance", frequency, phase)
    drop = phase[0] - np.unwrap(np.radians(phase), period=2 * math.pi) * 180 / math.pi
    drop = drop - drop[0]
    beyond = np.flatnonzero(drop >= 45)
    if beyond.size == 0:
        raise MeasureError("transadmittance: the phase never falls by 45 degrees")
    index = int(beyond[0])
    share = (45 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1])))


def second_pole(frequency, phase, node_phase=None):
    """Pole of the input stage: where the phase to x3, less that of x3's own impedance, falls 45 degrees."""
    if node_phase is None:
        return phase_drop_45(frequency, phase)
    frequency, (phase, node_phase) = finite_rising("transadmittance", frequency, phase, node_phase)
    own = np.unwrap(np.radians(node_phase), period=2 * math.pi) * 180 / math.pi
    return phase_drop_45(frequency, phase - (own - own[0]))


def crossover(frequency, magnitude, phase):
    """Unity-gain frequency of a loop gain and its phase margin, phase in degrees with 0 at DC."""
    frequency, (magnitude, phase) = finite_rising("loop gain", frequency, magnitude, phase)
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or below.size == 0:
        raise MeasureError("loop gain: no crossing of unity from above")
    index = int(below[0])
    share = math.log(magnitude[index - 1]) / math.log(magnitude[index - 1] / magnitude[index])
    ugf = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return ugf, 180 + phase_at


# OFFSET ACROSS THE RANGE

def offset_polynomial(vin, vout, vdd, gm, rout):
    """Input offset as vos0 + vos1*u + vos2*u^2 in the output level u = vout - vdd/2.

    The error that the open-loop gain and the line's leakage resistor leave is taken out
    first, because the model makes that error itself.
    """
    vin, (vout,) = finite_rising("transfer", vin, vout)
    level = vout - vdd / 2
    load = level / rout + vout / LINE_LEAKAGE_OHM
    offset = (vin - vout) - load / gm
    vos2, vos1, vos0 = np.polyfit(level, offset, 2)
    return float(vos0), float(vos1), float(vos2)


# COMPARISON

def overshoot(time, signal, t_edge, t_end):
    """Largest excursion beyond the final level after the edge at t_edge, in the edge's direction."""
    time, (signal,) = finite_rising("overshoot", time, signal)
    inside = (time >= t_edge) & (time <= t_end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("overshoot: fewer than ten samples in the window")
    times, values = time[inside], signal[inside]
    tail = times >= times[-1] - 0.02 * (times[-1] - times[0])
    final = float(values[tail].mean())
    step = final - values[0]
    if abs(step) < 1e-3:
        raise MeasureError("overshoot: no step in the window")
    return max(0.0, float(np.max((values - final) * np.sign(step))))


def thd_agreement(thd_model, thd_transistors, share=0.25, floor=0.1, small=0.4):
    """|THD_model - THD_transistors| over its allowance, in percent of THD.

    The allowance is share of the transistors' THD, or floor where their THD is under small.
    """
    if not all(math.isfinite(value) and value >= 0 for value in (thd_model, thd_transistors)):
        raise MeasureError("thd agreement: a THD that is not finite and non-negative")
    allowance = floor if thd_transistors < small else share * thd_transistors
    return abs(thd_model - thd_transistors) / allowance


# BIAS MEMORY

POWER_SPAN = np.arange(1.0, 4.001, 0.05)  # trial powers of the level fall in the growth of the stage currents


def ramp_lag(settle, ramp):
    """Lag of a first-order follower behind a ramp of unit height and length ramp, at the ramp's end."""
    return settle / ramp * (1 - math.exp(-ramp / settle))


def memory_steps(time, ratios, falls, t_edge, settle_after):
    """vcm, pcm and tfall of the model's bias memory from fast falls of the held output.

    ratios are ln(I_fall/I_held) over time for each fall of size falls[k] ending at t_edge: the
    output current with the error held after the fall, over the same current with the final
    level held from the start. The model gives ratio = (d*exp(-(t - t_edge)/tfall)/vcm)^pcm,
    where d is the fall. Points before t_edge + settle_after, where the edge's own charge and
    ringing lie, are left out. Returns vcm, pcm, tfall and the rms misfit of the ratios.
    """
    if len(ratios) != len(falls) or len(falls) < 2:
        raise MeasureError("level steps: fewer than two falls, or not one ratio a fall")
    if not all(math.isfinite(d) and d > 0 for d in falls):
        raise MeasureError("level steps: a fall that is not finite and positive")
    time, _ = finite_rising("level steps", time)
    used = time >= t_edge + settle_after
    if np.count_nonzero(used) < 10:
        raise MeasureError("level steps: fewer than ten points after the edge")
    ratios = [np.asarray(ratio, dtype=float) for ratio in ratios]
    # during the edge a held output may carry its own charge the other way; only the points used must be finite
    if any(ratio.shape != time.shape or not np.all(np.isfinite(ratio[used])) for ratio in ratios):
        raise MeasureError("level steps: a ratio of another length, or not finite after the edge")
    elapsed = time[used] - t_edge
    measured = [ratio[used] for ratio in ratios]
    if max(float(ratio.max()) for ratio in measured) <= 0:
        raise MeasureError("level steps: the output current is never raised by a fall")
    count = len(falls) * elapsed.size
    energy = sum(float(ratio @ ratio) for ratio in measured)

    # the fit's shape is fall**pcm * decay for each fall, with one decay for all, so the least-squares
    # scale and its misfit come from dot products with the decay alone
    best = None
    for power in POWER_SPAN:
        heights = np.asarray(falls, dtype=float) ** power
        for settle in np.geomspace(1e-6, 20e-3, 200):
            decay = np.exp(-power * elapsed / settle)
            cross = sum(height * float(decay @ ratio) for height, ratio in zip(heights, measured))
            norm = float(decay @ decay) * float(heights @ heights)
            scale = cross / norm
            if scale <= 0:
                continue
            misfit = math.sqrt(max(0.0, scale * scale * norm - 2 * scale * cross + energy) / count)
            if best is None or misfit < best[3]:
                best = (scale ** (-1 / power), float(power), float(settle), misfit)
    if best is None:
        raise MeasureError("level steps: no trial fits a growth")
    return best


def rise_settle(time, rising, ramp_end, ramp, step, vcm, pcm):
    """trise of the model's bias memory from the dip of the output current while the level rises.

    The error is held while the level rises by step over ramp, ending at ramp_end. A follower
    that lags the rising level by lag*step lowers the current by exp(-(lag*step/vcm)^pcm), so the
    deepest dip gives the lag, and the lag at the ramp's end gives the follower's settling time.
    """
    time, (rising,) = finite_rising("level rise", time, rising)
    if not (0 < ramp and 0 < step and time[0] < ramp_end - ramp and ramp_end < time[-1]):
        raise MeasureError("level rise: the ramp does not lie inside the run")
    if not (math.isfinite(vcm) and vcm > 0 and math.isfinite(pcm) and pcm >= 1):
        raise MeasureError("level rise: vcm or pcm out of range")
    if np.any(rising <= 0):
        raise MeasureError("level rise: a sunk current is not positive")
    dip = float(np.log(rising[time >= ramp_end - ramp].min() / rising[-1]))
    if dip >= 0:
        raise MeasureError("level rise: the sunk current does not dip while the level rises")
    lag = vcm * (-dip) ** (1 / pcm) / step
    if lag >= ramp_lag(1e3 * ramp, ramp):
        raise MeasureError("level rise: the dip is deeper than any follower gives")
    low, high = 1e-4 * ramp, 1e3 * ramp
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if ramp_lag(middle, ramp) < lag else (low, middle)
    return math.sqrt(low * high)


def pullup_memory(powers, model_ratios, transistor_ratios, least_spread=0.02):
    """Power qpu of the bias memory's growth in the pull-up, from the sourced current after falls.

    model_ratios[k][j] is the model's raised-over-held sourced current after fall j at the trial
    power powers[k], and transistor_ratios[j] the same of the transistors. The power is the one,
    interpolated between the trials, whose ratios lie nearest the transistors', each error taken
    relative to the transistors' ratio. The power cannot be told where the trials' ratios spread
    by less than least_spread (the memory has settled before the window), nor where the nearest
    trial lies at an end of the trials (the transistors' pull-up has a memory of its own that
    the stage currents' growth cannot give). It is then 1, the stage currents' own growth, and
    the misfit says how far the model's pull-up lies from the transistors' there.
    Returns the power, the rms relative misfit there and whether it was fitted.
    """
    powers, columns = finite_rising("pull-up memory", powers, *np.asarray(model_ratios, dtype=float).T)
    target = np.asarray(transistor_ratios, dtype=float)
    if target.shape != (len(columns),) or not np.all(np.isfinite(target)) or np.any(target <= 0):
        raise MeasureError("pull-up memory: the transistors' ratios are not one positive figure a fall")
    fine = np.linspace(powers[0], powers[-1], 2401)
    misfit = sum(((np.interp(fine, powers, column) - value) / value) ** 2 for column, value in zip(columns, target))
    spread = max(float(column.max() - column.min()) for column in columns)
    index = int(np.argmin(misfit))
    if spread < least_spread or index in (0, fine.size - 1):
        if not powers[0] <= 1.0 <= powers[-1]:
            raise MeasureError("pull-up memory: the trials do not span a power of 1")
        index = int(np.argmin(np.abs(fine - 1.0)))
        return 1.0, float(math.sqrt(misfit[index] / len(columns))), False
    return float(fine[index]), float(math.sqrt(misfit[index] / len(columns))), True


# X3 NEAR VSS

def x3_level(pull, i3, v3, nvt3, vx):
    """x3 where the diode's current i3*exp((x - v3)/nvt3) equals i3 less M10's pull*(1 - exp(-x/vx))."""
    pull = np.atleast_1d(np.asarray(pull, dtype=float))
    low, high = np.zeros_like(pull), np.full_like(pull, v3 + 10 * nvt3)
    for _ in range(80):
        middle = 0.5 * (low + high)
        net = i3 * np.exp((middle - v3) / nvt3) - i3 + pull * (1 - np.exp(-middle / vx))
        high = np.where(net > 0, middle, high)
        low = np.where(net > 0, low, middle)
    return 0.5 * (low + high)


def m10_fade(error, pull, level, i3, v3, nvt3):
    """vx, the x3 level over which M10's pull fades near vss, from x3 on the rising side of the sweep.

    error rises from rest; pull is M10's pull there as the model has it, and level the x3 that the sweep found.
    Points where x3 lies within three slopes of rest are left out: there the diode sets it.
    """
    error, (pull, level) = finite_rising("m10 fade", error, pull, level)
    used = level < v3 - 3 * nvt3
    if np.count_nonzero(used) < 3:
        raise MeasureError("m10 fade: fewer than three points with x3 near vss")
    best = None
    for vx in np.geomspace(1e-3, 0.3, 300):
        misfit = float(np.sqrt(np.mean((x3_level(pull[used], i3, v3, nvt3, vx) - level[used]) ** 2)))
        if best is None or misfit < best[1]:
            best = (float(vx), misfit)
    return best


# LARGE STEP THROUGH THE INPUT STAGE

def follow(time, drive, pole, span):
    """Response of the input-stage node, dv/dt = 2*pi*pole*span*sinh((drive - v)/span), from rest."""
    rate = 2 * math.pi * pole
    state = np.zeros_like(drive)
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        value = state[index - 1]
        # substeps keep the explicit update stable where sinh is steep
        count = 1 + int(min(1e4, rate * step * math.cosh(min(50.0, abs(drive[index] - value) / span))))
        for _ in range(count):
            value += step / count * rate * span * math.sinh(max(-50.0, min(50.0, (drive[index] - value) / span)))
        state[index] = value
    return state


def input_stage_span(time, drive, level, sweep_error, sweep_level, pole):
    """Error span of the input stage's sinh response, from a large falling step with the output held.

    drive is the input error of the step from rest, level the x3 level it gives, and the
    transconductance sweep (error from rest, x3 level) turns that level back into the error
    that x3 has reached. The span is the one whose response best follows that error.
    """
    time, (drive, level) = finite_rising("input step", time, drive, level)
    sweep_error, (sweep_level,) = finite_rising("input step sweep", sweep_error, sweep_level)
    if not math.isfinite(pole) or pole <= 0:
        raise MeasureError("input step: the pole is not finite and positive")
    if np.any(np.diff(sweep_level) >= 0):
        raise MeasureError("input step: x3 does not fall as the sweep's error rises")
    if drive.min() > sweep_error[0] / 2 or drive.min() > -0.02:
        raise MeasureError("input step: the step is too small for the sweep's span")
    reached = np.interp(-level, -sweep_level, sweep_error)
    moving = time <= time[np.argmin(drive)] + 10 / (2 * math.pi * pole)

    best = None
    for span in np.geomspace(2e-3, 0.5, 60):
        misfit = float(np.sqrt(np.mean((follow(time[moving], drive[moving], pole, span) - reached[moving]) ** 2)))
        if best is None or misfit < best[1]:
            best = (float(span), misfit)
    return best
