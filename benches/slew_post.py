import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.common import final_level, window  # noqa: E402
from measure.settling import settling_times  # noqa: E402
from measure.slew import edge_times, slews  # noqa: E402
from measure.waveform import read_wrdata, run, vector  # noqa: E402

RISE = (1e-3, 4e-3)  # input edges of benches/slew.sp, in s
FALL = (4e-3, 7e-3)


def charge(time, current, start, stop):
    times, values = window(time, current, start, stop)
    return np.trapezoid(values, times)


def error_at(current, error, level, first, second):
    """Error interpolated to where current crosses level between two samples."""
    share = (level - current[first]) / (current[second] - current[first])
    return error[first] + share * (error[second] - error[first])


def buffer_figures(path):
    scale, vectors = read_wrdata(path)
    time = vectors[scale]
    out = vector(vectors, "v(out)", path)
    result = slews(time, out, [RISE, FALL])
    settle_rise, settle_fall = settling_times(time, out, [RISE, FALL])

    # overshoot of the rising step above its final level
    times, values = window(time, out, *RISE)
    overshoot = values.max() - final_level(times, values)

    return {
        "slew_rise_vpms": result.rise * 1e-3,
        "slew_fall_vpms": result.fall * 1e-3,
        "slew_min_vpms": result.minimum * 1e-3,
        "settle_rise_us": settle_rise * 1e6,
        "settle_fall_us": settle_fall * 1e6,
        "overshoot_rise_mv": overshoot * 1e3,
    }


def device_figures(path):
    scale, vectors = read_wrdata(path)
    time = vectors[scale]
    out = vector(vectors, "v(out)", path)
    error = vector(vectors, "v(inp)", path) - out
    i13, i14, i20 = (np.abs(vector(vectors, name, path)) for name in ("i13", "i14", "i20"))

    # M14 carries the whole pull-up; its peak on the rising step, and M20's
    inside = (time >= RISE[0]) & (time <= RISE[1])
    peak = int(np.argmax(i14[inside]))
    i20_peak = i20[inside].max()

    # boosted share of the pull-up charge between the 10 % and 90 % crossings: M14 copies
    # the diode M13, which carries M15's current and M20's, so M20's part of I13 is its part of I14
    edge = edge_times(time, out, *RISE)
    boosted = i14 * i20 / np.maximum(i13, 1e-15)
    share = charge(time, boosted, edge.t10, edge.t90) / charge(time, i14, edge.t10, edge.t90)

    # input error where M20 first reaches half its peak, and where it last falls below it
    above = np.flatnonzero(inside & (i20 >= i20_peak / 2))
    error_half = error_at(i20, error, i20_peak / 2, above[0] - 1, above[0])
    error_release = error_at(i20, error, i20_peak / 2, above[-1], above[-1] + 1)

    # enhancer supply current just before the rising edge: M18's branch and M20's leakage
    rest = np.searchsorted(time, RISE[0]) - 1
    enhancer_rest = np.abs(vector(vectors, "i18", path)[rest]) + i20[rest]

    # M14 to M13 current ratio at rest and at the pull-up peak: the body steering at work
    ratio = i14 / i13

    return {
        "i14_peak_ua": i14[inside][peak] * 1e6,
        "i20_peak_ua": i20_peak * 1e6,
        "enhancer_share_pct": 100 * share,
        "error_half_boost_mv": error_half * 1e3,
        "error_half_release_mv": error_release * 1e3,
        "enhancer_rest_na": enhancer_rest * 1e9,
        "pullup_mirror_rest": ratio[rest],
        "pullup_mirror_peak": ratio[inside][peak],
    }


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if sys.argv[1:] == ["devices"]:
        sys.exit(run("slew_post", lambda: device_figures(folder / "slew_probe.dat")))
    if sys.argv[1:]:
        sys.exit(f"slew_post: unknown arguments {' '.join(sys.argv[1:])}")
    sys.exit(run("slew_post", lambda: buffer_figures(folder / "slew.dat")))
