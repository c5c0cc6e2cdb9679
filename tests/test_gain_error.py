import numpy as np
import pytest

from measure.common import MeasureError
from measure.gain_error import gain_error, sweep_gain_error, sweep_report, window_errors

VDD = 0.5
UP = np.linspace(0, VDD, 501)
DOWN = UP[::-1]


def line(vin, slope, offset=0.0):
    return 0.25 + offset + slope * (vin - 0.25)


# ONE DIRECTION

@pytest.mark.parametrize("slope", [0.99, 1.01])
def test_slope(slope):
    assert gain_error(UP, line(UP, slope), VDD) == pytest.approx(1.0, rel=1e-6)


def test_offset_alone():
    assert gain_error(UP, line(UP, 1.0, offset=0.02), VDD) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bend, window", [("top", (0.6, 0.7)), ("bottom", (0.3, 0.4))])
def test_bend_inside_half_window(bend, window):
    # Slope 0.98 beyond 0.30 V (or below 0.20 V), inside one half of the 0.15 V to 0.35 V window.
    # The sliding window from 0.30 V to 0.35 V (or 0.15 V to 0.20 V) lies wholly on the bent part,
    # while the whole-window and half-window fits dilute it.
    if bend == "top":
        vout = UP - 0.02 * np.clip(UP - 0.30, 0, None)
        half = (UP >= 0.25) & (UP <= 0.35)
    else:
        vout = UP + 0.02 * np.clip(0.20 - UP, 0, None)
        half = (UP >= 0.15) & (UP <= 0.25)
    whole = (UP >= 0.15) & (UP <= 0.35)
    assert 100 * abs(np.polyfit(UP[whole], vout[whole], 1)[0] - 1) < 0.7
    assert 100 * abs(np.polyfit(UP[half], vout[half], 1)[0] - 1) < 1.9
    assert gain_error(UP, vout, VDD) == pytest.approx(2.0, rel=1e-6)
    report = sweep_report(UP, vout, VDD)
    assert report["window"] == pytest.approx(window)
    assert report["whole"] < 0.7


def test_straight_line_every_window():
    errors = window_errors(UP, line(UP, 1.005, offset=3e-3), VDD)
    assert len(errors) == 1 + 31
    assert errors[0][0] == (0.3, 0.7)
    assert errors[-1][0] == pytest.approx((0.6, 0.7))
    assert [error for _, error in errors] == pytest.approx([0.5] * 32, rel=1e-6)


def test_custom_window():
    # Slope 0.98 only above 0.4 V, outside the default window
    vout = UP - 0.02 * np.clip(UP - 0.4, 0, None)
    assert gain_error(UP, vout, VDD) == pytest.approx(0, abs=1e-9)
    assert gain_error(UP, vout, VDD, lo=0.8, hi=1.0) == pytest.approx(2.0, rel=1e-6)


# UP AND DOWN

@pytest.mark.parametrize("up_slope, down_slope", [(1.01, 0.98), (0.98, 1.01)])
def test_worse_direction(up_slope, down_slope):
    vin = np.concatenate((UP, DOWN))
    vout = np.concatenate((line(UP, up_slope), line(DOWN, down_slope)))
    error, hysteresis = sweep_gain_error(vin, vout, VDD)
    assert error == pytest.approx(2.0, rel=1e-6)
    # The lines cross at 0.25 V and are 0.03 * 0.1 V apart at the window's ends
    assert hysteresis == pytest.approx(3.0, rel=1e-6)


def test_hysteresis_loop():
    # The rising sweep lags by 1 mV and bends by 1 % near 35 % of vdd, the falling one leads by
    # 1 mV and bends by 3 % near 65 %, so the loop is 2 mV wide and the falling sweep is worse.
    def bent(vin, centre, depth):
        inside = np.clip(vin - (centre - 0.025) * VDD, 0, 0.05 * VDD)
        return vin - depth * inside
    up = bent(UP, 0.35, 0.01) - 1e-3
    down = bent(DOWN, 0.65, 0.03) + 1e-3
    report = sweep_report(np.concatenate((UP, DOWN)), np.concatenate((up, down)), VDD)
    assert report["direction"] == 1
    assert report["errors"][0] < report["errors"][1]
    assert report["window"][0] <= 0.65 <= report["window"][1]
    assert report["error"] > 1.5
    assert report["hysteresis"] == pytest.approx(2.0 + 1e3 * 0.05 * VDD * 0.01, rel=1e-6)

    # the same loop with its directions swapped picks the first part
    swapped = sweep_report(np.concatenate((UP, DOWN)), np.concatenate((bent(UP, 0.65, 0.03), bent(DOWN, 0.35, 0.01))), VDD)
    assert swapped["direction"] == 0
    assert swapped["error"] == pytest.approx(report["error"], rel=1e-6)


def test_hysteresis_inside_window_only():
    # 3 mV apart at 0.3 V, and 20 mV apart at 0.05 V, outside the window
    def bump(centre):
        return np.exp(-((DOWN - centre) / 0.01) ** 2)
    vin = np.concatenate((UP, DOWN))
    vout = np.concatenate((UP, DOWN - 3e-3 * bump(0.3) - 20e-3 * bump(0.05)))
    assert sweep_gain_error(vin, vout, VDD)[1] == pytest.approx(3.0, rel=1e-6)


def test_split_on_scale():
    # vin is flat at the top of the sweep, so only the scale shows where the sweep turns
    scale = np.concatenate((UP, DOWN[1:]))
    vin = np.minimum(scale, 0.45)
    vout = np.concatenate((line(UP, 1.0), line(DOWN[1:], 1.0, offset=-1e-3)))
    vout = np.where(scale > 0.45, 0.45, vout)
    error, hysteresis = sweep_gain_error(vin, vout, VDD, scale=scale)
    assert error == pytest.approx(0, abs=1e-9)
    assert hysteresis == pytest.approx(1.0, rel=1e-6)


def test_one_direction_has_no_hysteresis():
    assert sweep_gain_error(UP, line(UP, 0.99), VDD) == (pytest.approx(1.0, rel=1e-6), None)


# FAILURES

@pytest.mark.parametrize("vin, message", [
    (np.linspace(0, 0.3, 301), "does not cover"),
    (np.linspace(0.2, 0.5, 301), "does not cover"),
    (np.linspace(0, VDD, 11), "at least 5"),
])
def test_poor_sweep(vin, message):
    with pytest.raises(MeasureError, match=message):
        gain_error(vin, vin, VDD)


def test_bad_input():
    with pytest.raises(MeasureError, match="NaN"):
        gain_error(UP, np.where(UP > 0.2, np.nan, UP), VDD)
    with pytest.raises(MeasureError, match="one length"):
        gain_error(UP, UP[1:], VDD)
    with pytest.raises(MeasureError, match="turns more than once"):
        sweep_gain_error(np.concatenate((UP, DOWN, UP)), np.concatenate((UP, DOWN, UP)), VDD)


# COMMAND LINE

def test_command_dc_sweep(cases, command, figures):
    # divider_sweep.cir: 1 kohm over 99 kohm, a gain of 0.99
    result = command("gain_error", cases / "divider_dc.txt", "--vin", "v(in)", "--vout", "v(out)", "--vdd", 0.5)
    assert figures(result) == pytest.approx({"gain_error_pct": 1.0}, rel=1e-4)
    assert "no hysteresis" in result.stderr


def test_command_up_down_sweep(cases, command, figures):
    # The 2 us lag at 500 V/s puts the directions 2 * 0.99 * 500 * 2e-6 V = 1.98 mV apart
    result = command("gain_error", cases / "divider_updown.txt", "--vin", "vsweep", "--vout", "v(out)",
                     "--vdd", 0.5)
    assert figures(result) == pytest.approx({"gain_error_pct": 1.0, "hysteresis_mv": 1.98}, rel=1e-3)


def test_command_transient_sweep(cases, command, figures):
    # The same triangle with time as the scale, so the sweep is split where v(in) turns
    result = command("gain_error", cases / "divider_tran.txt", "--vin", "v(in)", "--vout", "v(out)",
                     "--vdd", 0.5)
    assert figures(result) == pytest.approx({"gain_error_pct": 1.0, "hysteresis_mv": 1.98}, rel=1e-3)


def test_command_fails(cases, command):
    result = command("gain_error", cases / "divider_dc.txt", "--vin", "v(in)", "--vout", "v(out)", "--vdd", 0.8)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "does not cover" in result.stderr
