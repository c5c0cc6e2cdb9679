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

def ramp_lag(settle, ramp):
    """Lag of a first-order follower behind a ramp of unit height and length ramp, at the ramp's end."""
    return settle / ramp * (1 - math.exp(-ramp / settle))


def bias_memory(time, falling, rising, ramp_end, ramp, step):
    """vcm, tfall and trise of the model's bias memory from the sunk current during level ramps.

    The error is held while the output level falls or rises by step over ramp, ending at
    ramp_end. The stage currents grow as exp(d*|d|/vcm^2), where d is the lag of a follower
    behind the falling level, so after a fall ln(current) decays as a + b*exp(-2(t - ramp_end)/tfall)
    and b is the squared lag over vcm^2. After a rise, the dip of the current below its final
    value gives trise.
    """
    time, (falling, rising) = finite_rising("level", time, falling, rising)
    if not (0 < ramp and 0 < step and time[0] < ramp_end - ramp and ramp_end < time[-1]):
        raise MeasureError("level: the ramp does not lie inside the run")
    if np.any(falling <= 0) or np.any(rising <= 0):
        raise MeasureError("level: a sunk current is not positive")
    after = time >= ramp_end
    if np.count_nonzero(after) < 10:
        raise MeasureError("level: fewer than ten points after the ramp")
    elapsed, logarithm = time[after] - ramp_end, np.log(falling[after])

    best = None
    for settle in np.geomspace(ramp / 20, 20 * elapsed[-1], 400):
        design = np.column_stack([np.ones_like(elapsed), np.exp(-2 * elapsed / settle)])
        (base, height), *_ = np.linalg.lstsq(design, logarithm, rcond=None)
        misfit = float(np.sqrt(np.mean((design @ [base, height] - logarithm) ** 2)))
        if best is None or misfit < best[2]:
            best = (float(settle), float(height), misfit)
    tfall, height, _ = best
    if height <= 0 or tfall >= 10 * elapsed[-1]:
        raise MeasureError("level: the sunk current does not fall back after the level falls")
    vcm = step * ramp_lag(tfall, ramp) / math.sqrt(height)

    dip = float(np.log(rising[time >= ramp_end - ramp].min() / rising[-1]))
    if dip >= 0:
        raise MeasureError("level: the sunk current does not dip while the level rises")
    lag = vcm * math.sqrt(-dip) / step
    if lag >= ramp_lag(1e3 * ramp, ramp):
        raise MeasureError("level: the dip after a rise is deeper than any follower gives")
    low, high = 1e-4 * ramp, 1e3 * ramp
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if ramp_lag(middle, ramp) < lag else (low, middle)
    return vcm, tfall, math.sqrt(low * high)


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
