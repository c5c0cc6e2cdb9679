import math

import numpy as np

from measure.common import MeasureError

LINE_LEAKAGE_OHM = 10e6  # leakage resistor of the electrode load in benches/fixture.spice
LIMIT_SPAN = np.geomspace(1.0, 4.0, 61)  # trial limits, as multiples of the largest current seen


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


def fit_side(error, current, gm, floor=5e-3):
    """Limit and second-order term of current = limit*tanh((gm*error + k*error^2)/limit).

    error and current are one side of the curve, both as magnitudes. Points closer than
    floor to the rest point are left out, because there the small-signal gm rules.
    """
    error, (current,) = finite_rising("side", error, current)
    used = error >= floor
    if np.count_nonzero(used) < 3 or np.any(error < 0) or np.any(current[used] <= 0):
        raise MeasureError("side: fewer than three points beyond the floor, or a current of the wrong sign")
    error, current = error[used], current[used]

    best = None
    for limit in LIMIT_SPAN * current.max():
        # linear in k once the limit is fixed, leaving out points at the limit itself
        inside = current < 0.97 * limit
        if np.count_nonzero(inside) < 3:
            continue
        target = limit * np.arctanh(current[inside] / limit) - gm * error[inside]
        square = error[inside] ** 2
        k = max(0.0, float(np.sum(target * square) / np.sum(square * square)))

        model = limit * np.tanh((gm * error + k * error**2) / limit)
        misfit = float(np.sqrt(np.mean((model / current - 1) ** 2)))
        if best is None or misfit < best[2]:
            best = (float(limit), k, misfit)
    if best is None:
        raise MeasureError("side: no trial limit leaves three points below it")
    return best


# SMALL SIGNAL

def second_pole(frequency, phase):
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
