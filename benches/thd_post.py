import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.common import window  # noqa: E402
from measure.thd import harmonics  # noqa: E402
from measure.waveform import read_wrdata, run, vector  # noqa: E402

FREQUENCY = 500.0  # benches/thd.sp
PERIODS = 4


def figures(path):
    scale, vectors = read_wrdata(path)
    time = vectors[scale]
    out = vector(vectors, "v(out)", path)
    amplitudes = harmonics(time, out, FREQUENCY, PERIODS)
    source = harmonics(time, vector(vectors, "v(vin)", path), FREQUENCY, PERIODS)

    # the input error is inp less inn, and inn is out
    _, error = window(time, vector(vectors, "v(inp)", path) - out, time[-1] - PERIODS / FREQUENCY, time[-1])
    return {
        "thd_pct": 100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0],
        "h2_pct": 100 * amplitudes[1] / amplitudes[0],
        "h3_pct": 100 * amplitudes[2] / amplitudes[0],
        "source_thd_pct": 100 * np.sqrt(np.sum(source[1:] ** 2)) / source[0],
        "error_high_mv": 1e3 * error.max(),
        "error_low_mv": 1e3 * error.min(),
    }


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sys.exit(run("thd_post", lambda: figures(folder / "thd.dat")))
