import argparse
import sys

import numpy as np

from measure.common import MeasureError, branches
from measure.waveform import read_wrdata, run, vector

MIN_POINTS = 5  # per window
SLACK = 1e-6  # of vdd, because sweep points such as 0.3 * 0.5 land a few ulps off the window's ends
WIDTH = 0.1  # of vdd, each sliding window
STEP = 0.01  # of vdd, between sliding windows


def transfer(vin, vout):
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vout.shape != vin.shape:
        raise MeasureError(f"vin and vout must be 1-D and of one length, not {vin.shape} and {vout.shape}")
    if not (np.isfinite(vin).all() and np.isfinite(vout).all()):
        raise MeasureError("vin or vout holds NaN or inf")
    return vin, vout


def slope(vin, vout):
    spread = vin - vin.mean()
    return np.dot(spread, vout - vout.mean()) / np.dot(spread, spread)


def windows(lo, hi, width=WIDTH, step=STEP):
    """The whole window first, then the sliding windows, as (start, stop) fractions of vdd."""
    count = int(round((hi - lo - width) / step)) if hi - lo > width else -1
    return [(lo, hi)] + [(lo + index * step, lo + index * step + width) for index in range(count + 1)]


def window_errors(vin, vout, vdd, lo=0.3, hi=0.7, width=WIDTH, step=STEP):
    """Slope error in percent of a least-squares fit over each window of one sweep direction.

    Returns a list of ((start, stop), error) with start and stop as fractions of vdd,
    the whole window first.
    """
    vin, vout = transfer(vin, vout)
    if not (vdd > 0 and 0 <= lo < hi <= 1):
        raise MeasureError(f"window {lo:g} to {hi:g} of vdd = {vdd:g} V is not a window")
    if not (0 < width and 0 < step):
        raise MeasureError(f"sliding windows of {width:g} in steps of {step:g} of vdd are not windows")

    slack = SLACK * vdd
    if vin.size == 0 or vin.min() > lo * vdd + slack or vin.max() < hi * vdd - slack:
        raise MeasureError(f"vin does not cover the window {lo * vdd:.4g} V to {hi * vdd:.4g} V")

    errors = []
    for start, stop in windows(lo, hi, width, step):
        inside = (vin >= start * vdd - slack) & (vin <= stop * vdd + slack)
        if np.count_nonzero(inside) < MIN_POINTS:
            raise MeasureError(
                f"{np.count_nonzero(inside)} sweep points from {start * vdd:.4g} V to {stop * vdd:.4g} V, "
                f"at least {MIN_POINTS} are needed")
        if np.ptp(vin[inside]) == 0:
            raise MeasureError(f"vin does not move from {start * vdd:.4g} V to {stop * vdd:.4g} V")
        errors.append(((start, stop), 100 * abs(slope(vin[inside], vout[inside]) - 1)))
    return errors


def gain_error(vin, vout, vdd, lo=0.3, hi=0.7, width=WIDTH, step=STEP):
    """Largest slope error in percent of one sweep direction, over the whole window and every sliding one."""
    return max(error for _, error in window_errors(vin, vout, vdd, lo, hi, width, step))


def hysteresis(first, second, bottom, top):
    """Largest |vout| difference in V between two sweep directions at equal vin inside the window."""
    curves = []
    for vin, vout in (first, second):
        order = np.argsort(vin, kind="stable")
        vin, vout = vin[order], vout[order]

        # Keep one point beyond each end of the window, so a clipped input outside it does no harm
        start = max(np.searchsorted(vin, bottom, "left") - 1, 0)
        stop = np.searchsorted(vin, top, "right") + 1
        vin, vout = vin[start:stop], vout[start:stop]
        if np.any(np.diff(vin) <= 0):
            raise MeasureError("vin repeats a value inside the window within one sweep direction")
        curves.append((vin, vout))

    points = np.concatenate([vin for vin, _ in curves])
    points = points[(points >= bottom) & (points <= top)]
    difference = np.interp(points, *curves[0]) - np.interp(points, *curves[1])
    return np.max(np.abs(difference))


def sweep_gain_error(vin, vout, vdd, lo=0.3, hi=0.7, scale=None, width=WIDTH, step=STEP):
    """Worse gain error in percent of the sweep's directions and the hysteresis in mV.

    The sweep is split where scale turns (vin when no scale is given). The
    hysteresis is None for a sweep in one direction.
    """
    report = sweep_report(vin, vout, vdd, lo, hi, scale, width, step)
    return report["error"], report["hysteresis"]


def sweep_report(vin, vout, vdd, lo=0.3, hi=0.7, scale=None, width=WIDTH, step=STEP):
    """Gain error of a sweep with where it lies.

    Returns a dict: error (percent, the worst window of the worse direction), window
    (its start and stop as fractions of vdd), direction (index of the worse part of
    the sweep, 0 for the first), whole (the worse whole-window error), errors (the
    worst error of each direction) and hysteresis (mV, None for one direction).
    """
    vin, vout = transfer(vin, vout)
    if scale is not None and np.shape(scale) != vin.shape:
        raise MeasureError(f"scale of shape {np.shape(scale)} does not match vin of shape {vin.shape}")
    parts = branches(vin if scale is None else scale)
    worst = []
    whole = []
    for part in parts:
        errors = window_errors(vin[part], vout[part], vdd, lo, hi, width, step)
        whole.append(errors[0][1])
        worst.append(max(errors, key=lambda item: item[1]))
    direction = max(range(len(parts)), key=lambda index: worst[index][1])
    report = {
        "error": worst[direction][1],
        "window": worst[direction][0],
        "direction": direction,
        "whole": max(whole),
        "errors": [error for _, error in worst],
        "hysteresis": None,
    }
    if len(parts) == 2:
        first, second = ((vin[part], vout[part]) for part in parts)
        slack = SLACK * vdd
        report["hysteresis"] = 1e3 * hysteresis(first, second, lo * vdd - slack, hi * vdd + slack)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.gain_error",
                                     description="Gain error and hysteresis of a DC transfer sweep in a wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--vin", required=True, help="input vector, for example 'v(inp)' or the scale 'v-sweep'")
    parser.add_argument("--vout", required=True, help="output vector, for example 'v(out)'")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--lo", type=float, default=0.3, help="window start as a fraction of vdd")
    parser.add_argument("--hi", type=float, default=0.7, help="window end as a fraction of vdd")
    args = parser.parse_args(argv)

    def body():
        scale, vectors = read_wrdata(args.file, monotonic=False)

        # A transient sweep turns in vin, not in its time scale
        turns = None if scale == "time" else vectors[scale]
        report = sweep_report(vector(vectors, args.vin, args.file), vector(vectors, args.vout, args.file),
                              args.vdd, args.lo, args.hi, scale=turns)
        figures = {"gain_error_pct": report["error"]}
        spread = report["hysteresis"]
        if spread is None:
            print("measure.gain_error: one sweep direction, so no hysteresis", file=sys.stderr)
        else:
            figures["hysteresis_mv"] = spread
        return figures

    return run("measure.gain_error", body)


if __name__ == "__main__":
    sys.exit(main())
