import math

import numpy as np
import pytest

from measure.common import MeasureError
from models.characterise import (
    crossover, discharge_limit, fit_side, node_capacitance, offset_polynomial, output_devices, overshoot,
    rest_error, second_pole, thd_agreement, x3_diode)


def side(error, limit, g, k, base=0.0, gain=1.0):
    return limit * np.tanh((base + g * error + k * error**2) * gain / limit)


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


@pytest.mark.parametrize("limit, g, k", [(21.6e-6, 250e-6, 1e-3), (120e-6, 60e-6, 2e-4),
                                         (12e-6, 400e-6, -5e-4), (2e-6, 5e-6, 0.0)])
def test_fit_side_recovers_known_curve(limit, g, k):
    error = np.linspace(0.5e-3, 0.125, 125)
    fitted_limit, fitted_g, fitted_k, misfit = fit_side(error, side(error, limit, g, k))
    assert misfit < 0.01
    assert fitted_limit == pytest.approx(limit, rel=0.05)
    assert fitted_g == pytest.approx(g, rel=0.05)
    assert fitted_k == pytest.approx(k, rel=0.15, abs=0.02 * g / 0.125)


def test_fit_side_keeps_each_slope_at_rest():
    # a pull-down that needs twice the error of the pull-up near rest comes out so, both ways round
    error = np.linspace(0.5e-3, 0.125, 125)
    steep = fit_side(error, side(error, 25e-6, 400e-6, 0.0))[1]
    shallow = fit_side(error, side(error, 25e-6, 200e-6, 0.0))[1]
    assert steep == pytest.approx(400e-6, rel=0.03)
    assert shallow == pytest.approx(200e-6, rel=0.03)


def test_fit_side_with_base_and_gain():
    error = np.linspace(0.5e-3, 0.125, 125)
    gain = 1 + 6 * (1 - np.exp(-error / 5e-3))
    current = side(error, 26e-6, 100e-6, 2e-4, 1.5e-6, gain)
    limit, g, k, misfit = fit_side(error, current, 1.5e-6, gain)
    assert misfit < 0.01
    assert (limit, g) == pytest.approx((26e-6, 100e-6), rel=0.05)


def test_fit_side_rejects_garbage():
    error = np.linspace(0.5e-3, 0.125, 125)
    current = side(error, 20e-6, 250e-6, 0.0)
    with pytest.raises(MeasureError):
        fit_side(error, -current)
    with pytest.raises(MeasureError):
        fit_side(error[::-1], current)
    with pytest.raises(MeasureError):
        fit_side(error[:2], current[:2])
    with pytest.raises(MeasureError):
        fit_side(error, current[:-1])
    garbled = current.copy()
    garbled[7] = math.inf
    with pytest.raises(MeasureError):
        fit_side(error, garbled)
    with pytest.raises(MeasureError):
        fit_side(error, current, gain=np.full(error.shape, math.nan))


# X3 NODE

def diode_run(i3=25e-9, v3=0.2458, nvt3=0.033, r17=58.0, vbody=0.15):
    """Injection into x3 against the level and the held output's current, as the x3 testbench sees them."""
    injected = np.linspace(-2e-6, 4e-6, 601)
    # below the diode's reach x3 is taken as falling linearly, as M10 pulls it to vss and below
    reach = -0.95 * i3
    above = injected > reach
    level = np.empty_like(injected)
    level[above] = v3 + nvt3 * np.log(1 + injected[above] / i3)
    knee = v3 + nvt3 * math.log(0.05)
    level[~above] = np.interp(injected[~above], [injected[0], reach], [-0.06, knee])
    diode = i3 * np.exp((level - v3) / nvt3)
    source = r17 * i3 * np.exp((v3 - level) / vbody) - r17 * diode
    return injected, level, source


def test_x3_diode_recovers_known_law():
    injected, level, _ = diode_run()
    i3, v3, nvt3, misfit = x3_diode(injected, level, top=0.40)
    assert misfit < 0.01
    assert i3 == pytest.approx(25e-9, rel=0.03)
    assert v3 == pytest.approx(0.2458, abs=1e-4)
    assert nvt3 == pytest.approx(0.033, rel=0.02)


def test_x3_diode_rejects_garbage():
    injected, level, _ = diode_run()
    with pytest.raises(MeasureError):
        x3_diode(injected[injected > 0], level[injected > 0], top=0.4)
    with pytest.raises(MeasureError):
        x3_diode(injected, level[::-1], top=0.4)
    with pytest.raises(MeasureError):
        x3_diode(injected[:2], level[:2], top=0.4)
    garbled = level.copy()
    garbled[300] = math.nan
    with pytest.raises(MeasureError):
        x3_diode(injected, garbled, top=0.4)


def test_output_devices_recover_ratio_and_well():
    injected, level, source = diode_run(r17=58.0, vbody=0.15)
    i3, v3, nvt3, _ = x3_diode(injected, level, top=0.40)
    r17, vbody = output_devices(injected, level, source, i3, v3, nvt3)
    assert r17 == pytest.approx(58.0, rel=0.03)
    assert vbody == pytest.approx(0.15, rel=0.05)


def test_output_devices_reject_garbage():
    injected, level, source = diode_run()
    with pytest.raises(MeasureError):
        output_devices(injected, level, -source, 25e-9, 0.2458, 0.033)
    with pytest.raises(MeasureError):
        output_devices(injected, level, source, math.nan, 0.2458, 0.033)
    with pytest.raises(MeasureError):
        output_devices(injected[:2], level[:2], source[:2], 25e-9, 0.2458, 0.033)


def test_node_capacitance_of_parallel_rc():
    frequency = np.logspace(0, 7, 141)
    impedance = 1.3e6 / (1 + 2j * math.pi * frequency * 1.3e6 * 2.2e-12)
    capacitance = node_capacitance(frequency, np.abs(impedance), np.degrees(np.angle(impedance)))
    assert capacitance == pytest.approx(2.2e-12, rel=0.01)


def test_node_capacitance_rejects_resistive_node():
    frequency = np.logspace(0, 7, 141)
    with pytest.raises(MeasureError):
        node_capacitance(frequency, np.full(frequency.shape, 1e6), np.zeros(frequency.shape))
    with pytest.raises(MeasureError):
        node_capacitance(frequency[:2], np.ones(2), -np.full(2, 90.0))


def test_discharge_limit_of_known_drain():
    # x3 drained by 175 nA less the mirror's own rest current, on 2.2 pF
    i3, v3, nvt3, capacitance = 25e-9, 0.2458, 0.033, 2.2e-12
    time = np.linspace(0, 20e-6, 4001)
    level = np.empty_like(time)
    level[0] = v3
    for index in range(1, time.size):
        mirror = i3 - 200e-9 if time[index] > 2e-6 else i3
        current = mirror - i3 * math.exp((level[index - 1] - v3) / nvt3)
        level[index] = max(level[index - 1] + current * (time[index] - time[index - 1]) / capacitance, 0.0)
    assert discharge_limit(time, level, i3, v3, nvt3, capacitance, 0.1) == pytest.approx(200e-9, rel=0.02)


def test_discharge_limit_rejects_undrained_node():
    time = np.linspace(0, 20e-6, 401)
    with pytest.raises(MeasureError):
        discharge_limit(time, np.full(time.shape, 0.2458), 25e-9, 0.2458, 0.033, 2.2e-12, 0.1)
    with pytest.raises(MeasureError):
        discharge_limit(time, np.full(time.shape, 0.05), 25e-9, 0.2458, 0.033, 2.2e-12, 0.1)


# SMALL SIGNAL

def one_pole(frequency, pole):
    return -np.degrees(np.arctan(frequency / pole))


def test_second_pole_from_phase():
    frequency = np.logspace(0, 6, 121)
    assert second_pole(frequency, 180 + one_pole(frequency, 20e3)) == pytest.approx(20e3, rel=0.01)


def test_second_pole_less_the_node_pole():
    frequency = np.logspace(0, 6, 121)
    node = one_pole(frequency, 60e3)
    assert second_pole(frequency, one_pole(frequency, 25e3) + node, node) == pytest.approx(25e3, rel=0.01)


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


# COMPARISON

def test_overshoot_of_both_edges():
    time = np.linspace(0, 2e-3, 2001)
    rising = 0.35 - 0.1 * np.exp(-time / 1e-4) + 0.008 * np.exp(-time / 2e-4) * np.sin(time / 5e-5) * (time > 2e-4)
    assert overshoot(time, rising, 0, 2e-3) == pytest.approx(np.max(rising - 0.35), rel=0.05, abs=1e-5)
    assert overshoot(time, 0.5 - rising, 0, 2e-3) == pytest.approx(np.max(rising - 0.35), rel=0.05, abs=1e-5)
    assert overshoot(time, 0.35 - 0.1 * np.exp(-time / 1e-4), 0, 2e-3) == pytest.approx(0, abs=1e-5)


def test_overshoot_rejects_flat_or_garbled():
    time = np.linspace(0, 2e-3, 2001)
    with pytest.raises(MeasureError):
        overshoot(time, np.full(time.shape, 0.25), 0, 2e-3)
    signal = 0.35 - 0.1 * np.exp(-time / 1e-4)
    signal[100] = math.nan
    with pytest.raises(MeasureError):
        overshoot(time, signal, 0, 2e-3)


@pytest.mark.parametrize("model, transistors, agreement", [
    (0.05, 0.04, 0.1), (0.04, 0.05, 0.1), (0.30, 0.10, 2.0),
    (1.20, 1.50, 0.8), (1.50, 1.20, 1.0), (0.80, 0.40, 4.0)])
def test_thd_agreement(model, transistors, agreement):
    assert thd_agreement(model, transistors) == pytest.approx(agreement)


def test_thd_agreement_rejects_non_finite():
    with pytest.raises(MeasureError):
        thd_agreement(math.nan, 0.5)
    with pytest.raises(MeasureError):
        thd_agreement(0.5, -0.1)
