import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.common import MeasureError  # noqa: E402
from measure.gain_error import SLACK, sweep_report  # noqa: E402
from measure.waveform import read_wrdata, run, vector  # noqa: E402


def figures(folder, vdd):
    vin, vout, current, pin = [], [], [], []
    for name in ("sweep_up.dat", "sweep_down.dat"):
        path = folder / name
        _, vectors = read_wrdata(path, monotonic=False)
        vin.append(vector(vectors, "v(vin)", path))
        vout.append(vector(vectors, "v(out)", path))
        current.append(vector(vectors, "iin", path))
        pin.append(vector(vectors, "v(ibias)", path))
    vin, vout, pin = (np.concatenate(part) for part in (vin, vout, pin))

    # bias pin over the window, where a system's current sink must still work
    inside = (vin >= (0.3 - SLACK) * vdd) & (vin <= (0.7 + SLACK) * vdd)
    if not inside.any():
        raise MeasureError("the sweep holds no point from 30 to 70 % of vdd")

    # against the source, so the input current's drop across 100 kohm counts as error
    report = sweep_report(vin, vout, vdd)
    start, stop = report["window"]
    return {
        "gain_error_pct": report["error"],
        "gain_error_up_pct": report["errors"][0],
        "gain_error_down_pct": report["errors"][1],
        "gain_error_whole_pct": report["whole"],
        "worst_window_from_pct": 100 * start,
        "worst_window_to_pct": 100 * stop,
        "hysteresis_mv": report["hysteresis"],
        "input_current_na": 1e9 * max(np.max(np.abs(part)) for part in current),
        "ibias_low_mv": 1e3 * pin[inside].min(),
        "ibias_high_mv": 1e3 * pin[inside].max(),
        "ibias_below_vdd_mv": 1e3 * (vdd - pin[inside].max()),
    }


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    sys.exit(run("gain_error_post", lambda: figures(folder, vdd)))
