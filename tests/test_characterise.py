import math

import numpy as np
import pytest

from measure.common import MeasureError
from models.characterise import crossover, fit_side, offset_polynomial, rest_error, second_pole


def side(error, gm, limit, k):
    return limit * np.tanh((gm * error + k * error**2) / limit)


# TRANSCONDUCTANCE CURVE

def test_rest_error_interpolates():
    error = np.linspace(-0.25, 0.25, 251)
    source = 250e-6 * (error + 1.9e-3)
    assert rest_error(error, source) == pytest.approx(-1.9e-3, abs=1e-7)


def test_rest_error_needs_one_crossing():
    error = np.linspace(-0.25, 0.25, 251)
    with pytest.raises(MeasureError):
        rest_error(error, np.full_like(error, 1e-6))
    with pytest.raises(MeasureError):
        rest_error(error, 1e-6 * np.sin(40 * error))


@pytest.mark.parametrize("limit, k", [(21.6e-6, 1e-3), (120e-6, 2e-4), (12e-6, 0.0)])
def test_fit_side_recovers_known_curve(limit, k):
    error = np.linspace(0, 0.25, 126)
    gm = 250e-6
    fitted_limit, fitted_k, misfit = fit_side(error, side(error, gm, limit, k), gm)
    assert misfit < 0.02
    assert fitted_limit == pytest.approx(limit, rel=0.05)
    assert fitted_k == pytest.approx(k, rel=0.1, abs=2e-5)


def test_fit_side_pull_up_above_pull_down():
    # the two limits come out in the order they went in, both ways round
    error = np.linspace(0, 0.25, 126)
    gm = 250e-6
    small, _, _ = fit_side(error, side(error, gm, 12e-6, 0.0), gm)
    large, _, _ = fit_side(error, side(error, gm, 60e-6, 0.0), gm)
    assert small < 15e-6 < 50e-6 < large


def test_fit_side_rejects_wrong_sign():
    error = np.linspace(0, 0.25, 126)
    with pytest.raises(MeasureError):
        fit_side(error, -side(error, 250e-6, 20e-6, 0.0), 250e-6)


# SMALL SIGNAL

def one_pole(frequency, pole):
    return -np.degrees(np.arctan(frequency / pole))


def test_second_pole_from_phase():
    frequency = np.logspace(0, 6, 121)
    assert second_pole(frequency, 180 + one_pole(frequency, 20e3)) == pytest.approx(20e3, rel=0.01)


def test_second_pole_never_reached_fails():
    frequency = np.logspace(0, 3, 61)
    with pytest.raises(MeasureError):
        second_pole(frequency, one_pole(frequency, 1e6))


def test_crossover_of_two_pole_loop():
    # gain 2*pi*3.7 kHz/s with a pole at 20 kHz
    frequency = np.logspace(1, 6, 201)
    s = 2j * math.pi * frequency
    loop = 2 * math.pi * 3.7e3 / s / (1 + s / (2 * math.pi * 20e3))
    ugf, margin = crossover(frequency, np.abs(loop), np.degrees(np.angle(loop)))
    assert ugf == pytest.approx(3.64e3, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ugf / 20e3)), abs=0.3)


def test_crossover_without_gain_fails():
    frequency = np.logspace(1, 6, 201)
    with pytest.raises(MeasureError):
        crossover(frequency, np.full(frequency.shape, 0.5), np.zeros(frequency.shape))


# OFFSET ACROSS THE RANGE

def test_offset_polynomial_recovers_terms():
    vdd, gm, rout = 0.5, 250e-6, 765e3
    vout = np.linspace(0.15, 0.35, 41)
    level = vout - vdd / 2
    offset = -1.8e-3 + 2e-3 * level + 0.05 * level**2
    load = level / rout + vout / 10e6
    vin = vout + offset + load / gm
    vos0, vos1, vos2 = offset_polynomial(vin, vout, vdd, gm, rout)
    assert (vos0, vos1, vos2) == pytest.approx((-1.8e-3, 2e-3, 0.05), rel=1e-6, abs=1e-9)


def test_offset_polynomial_rejects_garbled():
    vout = np.linspace(0.15, 0.35, 41)
    vin = vout.copy()
    vin[5] = math.nan
    with pytest.raises(MeasureError):
        offset_polynomial(vin, vout, 0.5, 250e-6, 765e3)
