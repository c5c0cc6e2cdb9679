import sys
from typing import NamedTuple

import numpy as np

from measure.common import MeasureError, check_step, final_level, window
from measure.waveform import read_wrdata, run, step_parser, vector

UNITS = {"V/s": ("vps", 1.0), "V/ms": ("vpms", 1e-3), "V/us": ("vpus", 1e-6)}


class Slews(NamedTuple):
    rise: float
    fall: float
    minimum: float


def crossing(times, progress, level, first=0):
    """Interpolated time of the first crossing of level from index first on, and the index after it."""
    reached = np.flatnonzero(progress[first:] >= level)
    if reached.size == 0:
        raise MeasureError(f"the output never reaches {level:.0%} of its step inside the window")
    index = first + int(reached[0])
    before = index - 1  # sample 0 is the step's start at 0 %, so a crossing always has one before it
    share = (level - progress[before]) / (progress[index] - progress[before])
    return times[before] + share * (times[index] - times[before]), index


class Edge(NamedTuple):
    t10: float
    t90: float
    step: float


def edge_times(t, y, t_edge, t_end, min_step=1e-3):
    """10 % and 90 % crossing times and the signed step of the edge that starts at t_edge."""
    times, values = window(t, y, t_edge, t_end)
    initial = values[0]
    step = final_level(times, values) - initial
    check_step(step, min_step, t_edge, t_end)

    # The 90 % crossing is the first one after 10 %, so later ringing does not count
    progress = (values - initial) / step
    t10, index = crossing(times, progress, 0.1)
    t90, _ = crossing(times, progress, 0.9, first=index)
    return Edge(t10, t90, step)


def edge_slew(t, y, t_edge, t_end, min_step=1e-3):
    """Signed 10-90 % slew rate in V/s of the step that starts at t_edge."""
    edge = edge_times(t, y, t_edge, t_end, min_step)
    return 0.8 * edge.step / (edge.t90 - edge.t10)


def slews(t, y, edges, min_step=1e-3):
    """Smallest rising and falling slew magnitudes in V/s over (t_edge, t_end) windows."""
    rising, falling = [], []
    for t_edge, t_end in edges:
        slope = edge_slew(t, y, t_edge, t_end, min_step)
        (rising if slope > 0 else falling).append(slope)
    if not rising:
        raise MeasureError("no rising edge among the windows")
    if not falling:
        raise MeasureError("no falling edge among the windows")
    rise = min(rising)
    fall = min(-slope for slope in falling)
    return Slews(rise, fall, min(rise, fall))


def main(argv=None):
    parser = step_parser("python3 -m measure.slew", "10-90 % slew rates of the steps in a wrdata file.")
    parser.add_argument("--unit", choices=list(UNITS), default="V/ms")
    parser.add_argument("--prefix", default="slew")
    args = parser.parse_args(argv)

    def body():
        scale, vectors = read_wrdata(args.file)
        result = slews(vectors[scale], vector(vectors, args.signal, args.file), args.edge, args.min_step)
        suffix, factor = UNITS[args.unit]
        return {f"{args.prefix}_rise_{suffix}": result.rise * factor,
                f"{args.prefix}_fall_{suffix}": result.fall * factor,
                f"{args.prefix}_min_{suffix}": result.minimum * factor}

    return run("measure.slew", body)


if __name__ == "__main__":
    sys.exit(main())
