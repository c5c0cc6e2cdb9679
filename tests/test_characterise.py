import math

import numpy as np
import pytest

from measure.common import MeasureError
from models.characterise import (
    crossover, discharge_limit, fit_side, m10_fade, memory_steps, node_capacitance, offset_polynomial,
    output_devices, overshoot, pullup_memory, ramp_lag, rest_error, rise_settle, second_pole, thd_agreement,
    x3_diode, x3_level)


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


# BIAS MEMORY

def memory_ratios(time, falls, vcm, pcm, tfall, edge):
    elapsed = np.clip(time - edge, 0, None)
    return [(fall * np.exp(-elapsed / tfall) / vcm) ** pcm for fall in falls]


@pytest.mark.parametrize("vcm, pcm, tfall", [(0.198, 3.8, 2.6e-3), (0.41, 1.0, 4e-6), (0.30, 3.4, 28e-6)])
def test_memory_steps_recover_known_growth(vcm, pcm, tfall):
    time = np.linspace(0, 2e-3, 4001)
    falls = [0.1, 0.15, 0.2]
    fitted_vcm, fitted_pcm, fitted_tfall, misfit = memory_steps(
        time, memory_ratios(time, falls, vcm, pcm, tfall, 11e-6), falls, 11e-6, 4e-6)
    assert misfit < 0.01
    assert fitted_pcm == pytest.approx(pcm, abs=0.06)
    assert fitted_vcm == pytest.approx(vcm, rel=0.03)
    assert fitted_tfall == pytest.approx(tfall, rel=0.05)


def test_memory_steps_ignore_the_edge_but_not_what_follows():
    time = np.linspace(0, 2e-3, 4001)
    falls = [0.1, 0.15, 0.2]
    ratios = memory_ratios(time, falls, 0.2, 3.0, 1e-3, 11e-6)
    ratios[2][(time > 10e-6) & (time < 12e-6)] = math.nan  # the edge's own charge, left out
    assert memory_steps(time, ratios, falls, 11e-6, 4e-6)[1] == pytest.approx(3.0, abs=0.06)
    ratios[2][time > 1e-3] = math.nan
    with pytest.raises(MeasureError):
        memory_steps(time, ratios, falls, 11e-6, 4e-6)


def test_memory_steps_reject_garbage():
    time = np.linspace(0, 2e-3, 4001)
    falls = [0.1, 0.2]
    ratios = memory_ratios(time, falls, 0.2, 2.0, 1e-3, 11e-6)
    with pytest.raises(MeasureError):
        memory_steps(time, ratios[:1], falls[:1], 11e-6, 4e-6)
    with pytest.raises(MeasureError):
        memory_steps(time, [-ratio for ratio in ratios], falls, 11e-6, 4e-6)
    with pytest.raises(MeasureError):
        memory_steps(time, ratios, [0.1, -0.2], 11e-6, 4e-6)
    with pytest.raises(MeasureError):
        memory_steps(time, ratios, falls, 3e-3, 4e-6)


def follower_dip(settle, ramp, step, vcm, pcm):
    return -(step * ramp_lag(settle, ramp) / vcm) ** pcm


@pytest.mark.parametrize("settle", [2e-6, 17.7e-6, 80e-6])
def test_rise_settle_recovers_follower(settle):
    time = np.linspace(0, 300e-6, 3001)
    dip = follower_dip(settle, 50e-6, 0.2, 0.198, 3.8)
    rising = np.full_like(time, 13e-6)
    rising[(time > 140e-6) & (time < 160e-6)] = 13e-6 * math.exp(dip)
    assert rise_settle(time, rising, 150e-6, 50e-6, 0.2, 0.198, 3.8) == pytest.approx(settle, rel=1e-3)


def test_rise_settle_needs_a_dip():
    time = np.linspace(0, 300e-6, 3001)
    with pytest.raises(MeasureError):
        rise_settle(time, np.full_like(time, 13e-6), 150e-6, 50e-6, 0.2, 0.198, 3.8)
    with pytest.raises(MeasureError):
        rise_settle(time, np.full_like(time, -13e-6), 150e-6, 50e-6, 0.2, 0.198, 3.8)


def test_pullup_memory_interpolates_between_trials():
    powers = np.arange(0, 3.01, 0.25)
    # a sourced current that grows as boost**power, with boosts of 1.4 and 2.6 after the two falls
    model = np.column_stack([1.4 ** powers, 2.6 ** powers])
    qpu, misfit, fitted = pullup_memory(powers, model, [1.4 ** 1.6, 2.6 ** 1.6])
    assert qpu == pytest.approx(1.6, abs=0.01)
    assert misfit < 1e-2
    assert fitted


def test_pullup_memory_takes_a_negative_model_current():
    # a model that sinks at the lowest powers still gives a ratio to compare
    powers = np.arange(0, 3.01, 0.25)
    model = np.column_stack([1.4 ** powers - 1.2, 2.6 ** powers - 1.2])
    assert pullup_memory(powers, model, [1.4 ** 2 - 1.2, 2.6 ** 2 - 1.2])[0] == pytest.approx(2.0, abs=0.01)


def test_pullup_memory_settled_before_the_window():
    powers = np.arange(0, 3.01, 0.25)
    model = np.column_stack([1 + 0.001 * powers, 1 + 0.002 * powers])
    assert pullup_memory(powers, model, [1.07, 1.18]) == (1.0, pytest.approx(0.124, abs=0.01), False)


def test_pullup_memory_beyond_the_trials():
    powers = np.arange(0, 3.01, 0.25)
    model = np.column_stack([1.4 ** powers, 2.6 ** powers])
    qpu, misfit, fitted = pullup_memory(powers, model, [1.4 ** 4, 2.6 ** 4])
    assert (qpu, fitted) == (1.0, False)
    assert misfit > 0.5
    with pytest.raises(MeasureError):
        pullup_memory(powers, model, [1.4, -2.6])
    with pytest.raises(MeasureError):
        pullup_memory(powers + 2, model, [1.4 ** 4, 2.6 ** 4])


# X3 NEAR VSS

def test_x3_level_balances_the_node():
    pull = np.array([0.0, 20e-9, 100e-9, 400e-9])
    level = x3_level(pull, 29e-9, 0.246, 0.035, 0.027)
    assert level[0] == pytest.approx(0.246, abs=1e-6)
    net = 29e-9 * np.exp((level - 0.246) / 0.035) - 29e-9 + pull * (1 - np.exp(-level / 0.027))
    assert np.all(np.abs(net) < 1e-12)
    assert np.all(np.diff(level) < 0)


def test_m10_fade_recovers_known_scale():
    error = np.linspace(0.5e-3, 0.25, 250)
    pull = 171e-9 * np.tanh(5e-6 * error / 171e-9)
    level = x3_level(pull, 29e-9, 0.246, 0.035, 0.027)
    vx, misfit = m10_fade(error, pull, level, 29e-9, 0.246, 0.035)
    assert vx == pytest.approx(0.027, rel=0.03)
    assert misfit < 1e-3


def test_m10_fade_needs_points_near_vss():
    error = np.linspace(0.5e-3, 2e-3, 10)
    pull = 5e-6 * error
    with pytest.raises(MeasureError):
        m10_fade(error, pull, np.full_like(error, 0.24), 29e-9, 0.246, 0.035)
