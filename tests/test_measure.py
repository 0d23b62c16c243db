import math

import numpy as np
import pytest

from synthetic import GRID, make_part
from trim.measure import best_code_box_tc, box_tc_ppm, lowest_current_ua, max_abs_error

TEMPS = np.linspace(-40.0, 125.0, 34)


# box method

@pytest.mark.parametrize("slope", [2e-4, -2e-4, 1e-5])
def test_box_tc_of_a_straight_line(slope):
    volts = 0.3 + slope * (TEMPS - 42.5)
    assert box_tc_ppm(TEMPS, volts) == pytest.approx(abs(slope) / 0.3 * 1e6, rel=1e-12)


def test_box_tc_known_values():
    assert box_tc_ppm([0.0, 50.0, 100.0], [0.9, 1.0, 1.1]) == pytest.approx(2000.0, rel=1e-12)
    assert box_tc_ppm([0.0, 50.0, 100.0], [1.1, 1.0, 0.9]) == pytest.approx(2000.0, rel=1e-12)
    assert box_tc_ppm(TEMPS, np.full(TEMPS.size, 0.3)) == 0.0


def test_box_tc_of_a_parabola():
    temps = np.linspace(-40.0, 125.0, 67)
    volts = 0.3 - 5e-7 * (temps - 42.5) ** 2
    spread = 5e-7 * 82.5**2
    expected = spread / (np.mean(volts) * 165.0) * 1e6
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-12)


def test_box_tc_unequal_curves_in_both_orders():
    flat = 0.3 + 1e-6 * (TEMPS - 42.5)
    steep = 0.3 + 3e-5 * (TEMPS - 42.5)
    first, second = box_tc_ppm(TEMPS, flat), box_tc_ppm(TEMPS, steep)
    assert second / first == pytest.approx(30.0, rel=1e-12)
    assert (box_tc_ppm(TEMPS, steep), box_tc_ppm(TEMPS, flat)) == (second, first)


@pytest.mark.parametrize("temps, volts, message", [
    ([0.0, 100.0], [0.3, 0.31], "at least 3 points"),
    ([0.0, 50.0, 100.0], [0.3, 0.31], "3 temperatures but 2 voltages"),
    ([0.0, 50.0], [0.3, 0.31, 0.32], "at least 3 points"),
    ([0.0, 50.0, 100.0, 125.0], [0.3, 0.31, 0.32], "4 temperatures but 3 voltages"),
    ([0.0, 50.0, 100.0], [0.3, math.nan, 0.32], "not finite"),
    ([0.0, math.nan, 100.0], [0.3, 0.31, 0.32], "not finite"),
    ([100.0, 50.0, 0.0], [0.3, 0.31, 0.32], "strictly increasing"),
    ([0.0, 50.0, 50.0], [0.3, 0.31, 0.32], "strictly increasing"),
    ([0.0, 50.0, 100.0], [-0.3, -0.31, -0.32], "not positive"),
    ([0.0, 50.0, 100.0], [[0.3, 0.31, 0.32]], "one-dimensional"),
])
def test_box_tc_fails(temps, volts, message):
    with pytest.raises(ValueError, match=message):
        box_tc_ppm(temps, volts)


# best code

def test_best_code_in_both_orders():
    good = 0.3 + 1e-6 * (TEMPS - 42.5)
    poor = 0.3 + 2e-5 * (TEMPS - 42.5)
    taps = np.array([poor, poor * 1.01, good, poor * 0.99])
    code, value = best_code_box_tc(TEMPS, taps)
    assert code == 2 and value == pytest.approx(1e-6 / 0.3 * 1e6, rel=1e-12)
    assert best_code_box_tc(TEMPS, taps[::-1]) == (1, value)
    assert best_code_box_tc(TEMPS, np.array([good, poor]))[0] == 0
    assert best_code_box_tc(TEMPS, np.array([poor, good]))[0] == 1


def test_best_code_of_a_synthetic_part():
    part = make_part("N", 16, 16)
    taps = part.taps(GRID)
    by_hand = [(row.max() - row.min()) / (row.mean() * 165.0) * 1e6 for row in taps]
    code, value = best_code_box_tc(GRID, taps)
    assert code == int(np.argmin(by_hand)) == 16
    assert value == pytest.approx(min(by_hand), rel=1e-12)


def test_best_code_fails():
    with pytest.raises(ValueError, match="2-D"):
        best_code_box_tc(TEMPS, 0.3 + 0 * TEMPS)
    with pytest.raises(ValueError, match="not finite"):
        best_code_box_tc(TEMPS, np.array([0.3 + 0 * TEMPS, np.full(TEMPS.size, math.nan)]))


# error

def test_max_abs_error():
    true = np.array([-40.0, 27.0, 125.0])
    assert max_abs_error(true, [-38.0, 27.5, 124.0]) == 2.0
    assert max_abs_error(true, [-40.0, 24.0, 125.5]) == 3.0
    assert max_abs_error([-38.0, 27.5, 124.0], true) == 2.0
    assert max_abs_error([1.0], [1.0]) == 0.0


@pytest.mark.parametrize("true, measured", [
    ([1.0, 2.0], [1.0]),
    ([1.0], [1.0, 2.0]),
    ([], []),
    ([1.0, math.nan], [1.0, 2.0]),
    ([1.0, 2.0], [math.inf, 2.0]),
])
def test_max_abs_error_fails(true, measured):
    with pytest.raises(ValueError):
        max_abs_error(true, measured)


# lowest loop current

def test_lowest_current_known_answer():
    mid = np.array([30.2, 22.4, 45.0])
    trimmed = np.array([31.0, 21.3, 44.1])
    assert lowest_current_ua([mid, trimmed], 0.05) == pytest.approx(1.065, abs=1e-12)
    assert lowest_current_ua([mid], 0.05) == pytest.approx(1.12, abs=1e-12)
    assert lowest_current_ua([[-0.2, 3.0]], 0.05) == pytest.approx(-0.01, abs=1e-12)


def test_lowest_current_unequal_columns_in_both_orders():
    low = np.array([24.0, 17.2, 30.0])
    high = np.array([25.0, 23.9, 31.0])
    for columns in ([low, high], [high, low], [low[::-1], high[::-1]], [high[::-1], low]):
        assert lowest_current_ua(columns, 0.05) == pytest.approx(0.86, abs=1e-12)


@pytest.mark.parametrize("columns, unit, message", [
    ([], 0.05, "at least one"),
    ([[22.0], []], 0.05, "at least one non-empty"),
    ([[22.0, math.nan]], 0.05, "not finite"),
    ([[[22.0, 23.0]]], 0.05, "one-dimensional"),
    ([[22.0]], 0.0, "positive"),
    ([[22.0]], -0.05, "positive"),
    ([[22.0]], math.nan, "positive"),
    ([[22.0]], "0.05", "positive"),
])
def test_lowest_current_fails(columns, unit, message):
    with pytest.raises(ValueError, match=message):
        lowest_current_ua(columns, unit)
