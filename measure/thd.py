import numpy as np

from measure.common import MeasureError

POINTS_PER_PERIOD = 512


def harmonics(time, signal, frequency, periods=4, count=9):
    """Amplitudes of the fundamental and its harmonics up to count, over the last whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("thd: time and signal differ in length or are empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("thd: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("thd: time does not rise")

    start = time[-1] - periods / frequency
    if start < time[0]:
        raise MeasureError(f"thd: the record is shorter than {periods} periods")
    inside = time >= start
    needed = 2 * count + 2
    if np.count_nonzero(inside) < periods * needed:
        raise MeasureError(f"thd: fewer than {needed} samples a period")

    # uniform resampling over whole periods, then one bin per harmonic
    points = periods * POINTS_PER_PERIOD
    uniform = np.linspace(start, time[-1], points, endpoint=False)
    spectrum = np.abs(np.fft.rfft(np.interp(uniform, time, signal)))
    amplitudes = spectrum[periods * np.arange(1, count + 1)]
    # a record read at the wrong frequency puts its power outside the fundamental's bin
    if amplitudes[0] ** 2 < 0.9 * np.sum(spectrum[1:] ** 2):
        raise MeasureError(f"thd: less than 90 % of the signal's power lies at {frequency:g} Hz")
    return 2 * amplitudes / points


def thd(time, signal, frequency, periods=4, count=9):
    """Total harmonic distortion in percent over the last whole periods of a record."""
    amplitudes = harmonics(time, signal, frequency, periods, count)
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])
