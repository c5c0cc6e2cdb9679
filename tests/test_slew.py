import math

import numpy as np
import pytest

from measure.common import MeasureError
from measure.slew import edge_slew, edge_times, slews

TAU = 100e-6


def samples(stop, step=0.5e-6):
    return np.linspace(0, stop, round(stop / step) + 1)


def corners(*points, step=1e-6):
    """Piecewise-linear signal through (time, value) corners."""
    times, values = zip(*points)
    t = samples(times[-1], step)
    return t, np.interp(t, times, values)


def rc_step(t, t_edge, start, stop, tau):
    return np.where(t < t_edge, start, stop + (start - stop) * np.exp(-(t - t_edge) / tau))


# LINEAR RAMPS

# 200 mV at 0.75 V/ms and 2 V/ms, so the ramps last 266.7 us and 100 us
SLOW, FAST = 750.0, 2000.0
RISE_FIRST = corners((0, 0.15), (100e-6, 0.15), (100e-6 + 0.2 / SLOW, 0.35),
                     (2e-3, 0.35), (2e-3 + 0.2 / FAST, 0.15), (4e-3, 0.15))
FALL_FIRST = corners((0, 0.35), (100e-6, 0.35), (100e-6 + 0.2 / SLOW, 0.15),
                     (2e-3, 0.15), (2e-3 + 0.2 / FAST, 0.35), (4e-3, 0.35))
EDGES = [(100e-6, 2e-3), (2e-3, 4e-3)]


def test_ramp_slopes_are_signed():
    t, y = RISE_FIRST
    assert edge_slew(t, y, *EDGES[0]) == pytest.approx(SLOW, rel=0.01)
    assert edge_slew(t, y, *EDGES[1]) == pytest.approx(-FAST, rel=0.01)


@pytest.mark.parametrize("edges", [EDGES, EDGES[::-1]])
def test_slow_rise_is_minimum(edges):
    result = slews(*RISE_FIRST, edges)
    assert (result.rise, result.fall, result.minimum) == pytest.approx((SLOW, FAST, SLOW), rel=0.01)


@pytest.mark.parametrize("edges", [EDGES, EDGES[::-1]])
def test_slow_fall_is_minimum(edges):
    result = slews(*FALL_FIRST, edges)
    assert (result.rise, result.fall, result.minimum) == pytest.approx((FAST, SLOW, SLOW), rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_several_edges(order):
    # Rises at 0.75 and 1.5 V/ms, falls at 2 and 1 V/ms
    t, y = corners((0, 0.15), (100e-6, 0.15), (100e-6 + 0.2 / SLOW, 0.35),
                   (1e-3, 0.35), (1e-3 + 0.2 / FAST, 0.15),
                   (2e-3, 0.15), (2e-3 + 0.2 / (2 * SLOW), 0.35),
                   (3e-3, 0.35), (3e-3 + 0.2 / (FAST / 2), 0.15), (4e-3, 0.15))
    edges = [(100e-6, 1e-3), (1e-3, 2e-3), (2e-3, 3e-3), (3e-3, 4e-3)][::order]
    assert slews(t, y, edges) == pytest.approx((SLOW, FAST / 2, SLOW), rel=0.01)


def test_ringing_takes_first_90_percent_crossing():
    # 1 V/ms up to 20 % overshoot, then ringing back across the 90 % level twice
    t, y = corners((0, 0.15), (100e-6, 0.15), (340e-6, 0.39), (400e-6, 0.31),
                   (460e-6, 0.37), (500e-6, 0.34), (550e-6, 0.35), (2e-3, 0.35))
    assert edge_slew(t, y, 100e-6, 2e-3) == pytest.approx(1000, rel=0.01)


def test_edge_times_of_ramp():
    # 0.75 V/ms from 0.15 V at 100 us: 10 % at 126.7 us, 90 % at 340 us
    t, y = RISE_FIRST
    edge = edge_times(t, y, *EDGES[0])
    assert edge == pytest.approx((100e-6 + 0.02 / SLOW, 100e-6 + 0.18 / SLOW, 0.2), rel=0.01)
    assert edge_times(t, y, *EDGES[1]).step == pytest.approx(-0.2, rel=0.01)


# EXPONENTIAL STEPS

def test_rc_rise():
    t = samples(1.6e-3)
    y = rc_step(t, 200e-6, 0.15, 0.35, TAU)
    expected = 0.8 * 0.2 / (TAU * math.log(9))
    assert edge_slew(t, y, 200e-6, 1.6e-3 - 1e-6) == pytest.approx(expected, rel=0.01)


def test_rc_fall():
    t = samples(1.6e-3)
    y = rc_step(t, 200e-6, 0.35, 0.15, TAU / 2)
    expected = -0.8 * 0.2 / (TAU / 2 * math.log(9))
    assert edge_slew(t, y, 200e-6, 1.6e-3 - 1e-6) == pytest.approx(expected, rel=0.01)


# FAILURES

def test_small_step():
    t, y = corners((0, 0.25), (100e-6, 0.25), (200e-6, 0.2505), (1e-3, 0.2505))
    with pytest.raises(MeasureError, match="smaller than 1 mV"):
        edge_slew(t, y, 100e-6, 1e-3)
    assert edge_slew(t, y, 100e-6, 1e-3, min_step=1e-4) == pytest.approx(5, rel=0.01)


@pytest.mark.parametrize("window, message", [
    ((1e-3, 1e-3), "empty window"),
    ((2e-3, 1e-3), "empty window"),
    ((3e-3, 5e-3), "not inside the data"),
    ((1e-3, 1.0000001e-3), "fewer than 3 samples"),
])
def test_bad_window(window, message):
    with pytest.raises(MeasureError, match=message):
        edge_slew(*RISE_FIRST, *window)


def test_missing_edge_kind():
    with pytest.raises(MeasureError, match="no falling edge"):
        slews(*RISE_FIRST, EDGES[:1])
    with pytest.raises(MeasureError, match="no rising edge"):
        slews(*RISE_FIRST, EDGES[1:])


def test_bad_samples():
    t, y = RISE_FIRST
    with pytest.raises(MeasureError, match="NaN"):
        edge_slew(t, np.where(t > 1e-3, np.nan, y), *EDGES[0])
    with pytest.raises(MeasureError, match="one length"):
        edge_slew(t, y[:-1], *EDGES[0])
    with pytest.raises(MeasureError, match="not strictly increasing"):
        edge_slew(np.where(t > 1e-3, t - 1e-4, t), y, *EDGES[0])


# COMMAND LINE

def test_command_on_ngspice_rc(cases, command, figures):
    # rc_step.cir: 200 mV steps into 10 kohm and 10 nF
    result = command("slew", cases / "rc_step.txt", "--signal", "v(out)",
                     "--edge", 100e-6, 900e-6, "--edge", 900e-6, 1.7e-3)
    expected = 0.8 * 0.2 / (TAU * math.log(9)) * 1e-3
    assert figures(result) == pytest.approx(
        {"slew_rise_vpms": expected, "slew_fall_vpms": expected, "slew_min_vpms": expected}, rel=0.01)


def test_command_unit_and_prefix(cases, command, figures):
    result = command("slew", cases / "rc_step.txt", "--signal", "V(OUT)", "--edge", 100e-6, 900e-6,
                     "--edge", 900e-6, 1.7e-3, "--unit", "V/us", "--prefix", "model")
    assert list(figures(result)) == ["model_rise_vpus", "model_fall_vpus", "model_min_vpus"]
    assert figures(result)["model_min_vpus"] == pytest.approx(0.728e-3, rel=0.01)


@pytest.mark.parametrize("arguments, message", [
    (["--signal", "v(out)", "--edge", 100e-6, 900e-6], "no falling edge"),
    (["--signal", "v(nowhere)", "--edge", 100e-6, 900e-6], "no vector 'v(nowhere)'"),
])
def test_command_fails(cases, command, arguments, message):
    result = command("slew", cases / "rc_step.txt", *arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_command_on_truncated_file(cases, command):
    result = command("slew", cases / "truncated_value.txt", "--signal", "v(out)", "--edge", 0, 1e-4)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "truncated" in result.stderr
