import numpy as np
import pytest

from benches import farvis_sim as sim
from benches.make_datasheet import chord


def tables(alive=2.0):
    temps = sim.sweep_temperatures()
    sweep = np.column_stack([temps, 0.35 + 1e-5 * temps, 1e-3 * (temps + 273.15),
                             np.full(temps.size, alive)])
    points = np.array([[27.0, 0.35, 0.30, alive], [125.0, 0.351, 0.398, alive]])
    return points, sweep


def test_running_tables_pass():
    sim.check_tables(*tables(), "case")


def test_dead_core_fails():
    points, sweep = tables()
    sweep[0, 3] = 0.4
    with pytest.raises(sim.SimulationError, match="not up"):
        sim.check_tables(points, sweep, "case")


def test_dead_tester_point_fails():
    points, sweep = tables()
    points[1, 3] = 0.0
    with pytest.raises(sim.SimulationError, match="not up"):
        sim.check_tables(points, sweep, "case")


@pytest.mark.parametrize("rows", [slice(None, -1), slice(1, None)])
def test_short_sweep_fails(rows):
    points, sweep = tables()
    with pytest.raises(sim.SimulationError, match="sweep temperatures"):
        sim.check_tables(points, sweep[rows], "case")


def test_swapped_tester_points_fail():
    points, sweep = tables()
    with pytest.raises(sim.SimulationError, match="tester points"):
        sim.check_tables(points[::-1], sweep, "case")


def test_read_table(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text("27 0.35 0.30 2.0\n125 0.351 0.398 2.1\n")
    assert sim.read_table(path, 3).shape == (2, 4)


@pytest.mark.parametrize("text, message", [
    ("27 0.35 0.30\n", "columns"),
    ("27 0.35 nan 2.0\n", "not finite"),
    ("27 0.35 0,30 2.0\n", "good.txt"),
])
def test_read_table_rejects(tmp_path, text, message):
    path = tmp_path / "good.txt"
    path.write_text(text)
    with pytest.raises(sim.SimulationError, match=message):
        sim.read_table(path, 3)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_table(tmp_path / "absent.txt", 3)


def test_chord_of_a_line():
    temps = np.arange(-40.0, 126.0, 5.0)
    assert chord(temps, 0.3 + 2e-5 * temps, 27.0, 125.0) == pytest.approx(2e-5, rel=1e-9)
    assert chord(temps, 0.3 - 2e-5 * temps, 27.0, 125.0) == pytest.approx(-2e-5, rel=1e-9)


def test_chord_of_a_parabola_between_grid_points():
    temps = np.arange(-40.0, 126.0, 1.0)
    volts = 1e-6 * temps ** 2
    assert chord(temps, volts, 27.0, 125.0) == pytest.approx(1e-6 * (27.0 + 125.0), rel=1e-9)
