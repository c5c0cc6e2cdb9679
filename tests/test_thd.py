import math

import numpy as np
import pytest

from measure.common import MeasureError
from measure.thd import harmonics, thd

FREQUENCY = 500.0
OMEGA = 2 * math.pi * FREQUENCY


def record(second, third, points=30000, stop=12e-3, seed=1):
    """Sine of 100 mV about 0.25 V with given harmonic amplitudes, on an uneven time grid."""
    time = np.sort(np.random.default_rng(seed).uniform(0, stop, points))
    time[0], time[-1] = 0.0, stop
    signal = 0.25 + 0.1 * np.sin(OMEGA * time) + second * np.sin(2 * OMEGA * time + 0.3) + third * np.cos(3 * OMEGA * time)
    return time, signal


def test_known_harmonics():
    # 2 % and 1 % of the fundamental give sqrt(5) %
    time, signal = record(2e-3, 1e-3)
    assert thd(time, signal, FREQUENCY) == pytest.approx(math.sqrt(5), rel=2e-3)


def test_pure_sine_is_near_zero():
    time, signal = record(0.0, 0.0)
    assert thd(time, signal, FREQUENCY) < 0.01


def test_second_against_third_order():
    low = thd(*record(0.5e-3, 0.0), FREQUENCY)
    high = thd(*record(0.0, 2e-3), FREQUENCY)
    assert low == pytest.approx(0.5, rel=5e-3)
    assert high == pytest.approx(2.0, rel=5e-3)


def test_wrong_frequency_is_not_a_pass():
    # read at twice or half the frequency, the fundamental lies outside the bin read
    time, signal = record(2e-3, 1e-3, stop=20e-3)
    for frequency in (2 * FREQUENCY, FREQUENCY / 2):
        with pytest.raises(MeasureError):
            thd(time, signal, frequency)


@pytest.mark.parametrize("damage", ["short", "nan", "backwards", "sparse", "length"])
def test_damaged_record_fails(damage):
    time, signal = record(2e-3, 1e-3)
    if damage == "short":
        time, signal = time[time < 5e-3], signal[time < 5e-3]
    elif damage == "nan":
        signal[100] = math.nan
    elif damage == "backwards":
        time[200], time[201] = time[201], time[200]
    elif damage == "sparse":
        time, signal = record(2e-3, 1e-3, points=40)
    else:
        signal = signal[:-1]
    with pytest.raises(MeasureError):
        thd(time, signal, FREQUENCY)


def test_harmonic_amplitudes():
    # 100 mV fundamental, 2 mV second and 1 mV third, each read in volts
    time, signal = record(2e-3, 1e-3)
    amplitudes = harmonics(time, signal, FREQUENCY)
    assert amplitudes[:3] == pytest.approx([0.1, 2e-3, 1e-3], rel=3e-3)
    assert np.all(amplitudes[3:] < 2e-5)


def test_second_and_third_not_swapped():
    second = harmonics(*record(2e-3, 0.0), FREQUENCY)
    third = harmonics(*record(0.0, 2e-3), FREQUENCY)
    assert second[1] > 100 * second[2]
    assert third[2] > 100 * third[1]
