import os
import numpy as np
import pytest

from benches import farvis_sim as sim
from analysis.make_datasheet import chord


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


def fake_ngspice(tmp_path, monkeypatch, script):
    """Puts a stand-in ngspice on PATH that runs the given shell lines in the run folder."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")


# ngspice writes its notes and errors to standard error, and the check once read only standard output
@pytest.mark.parametrize("line, stream, reason", [
    ("Note: Transient op started", " >&2", "transient fallback"),
    ("Note: Transient op started", "", "transient fallback"),
    ("Error: no such vector v(vref)", " >&2", "ngspice failed"),
])
def test_fallback_or_error_fails(tmp_path, monkeypatch, line, stream, reason):
    fake_ngspice(tmp_path, monkeypatch, f"echo '{line}'{stream}\necho done\n")
    with pytest.raises(sim.SimulationError, match=reason):
        sim.run_ngspice(tmp_path, "run", "deck\n")


def test_newton_point_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Note: Source stepping completed' >&2\necho done\n")
    assert sim.run_ngspice(tmp_path, "run", "deck\n") == "done\n"


def test_sweep_runs_hot_to_cold_and_reads_back_in_order(tmp_path, monkeypatch):
    deck = sim.macro_deck("case", [], 1.2, 16, 16)
    assert "dc temp 125.0 -40.0 -5.0" in deck
    points, sweep = tables()
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in sweep[::-1])
    tester = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in points)
    fake_ngspice(tmp_path, monkeypatch,
                 f"cat > points.txt <<'END'\n{tester}\nEND\ncat > sweep.txt <<'END'\n{rows}\nEND\n")
    read_points, read_sweep = sim.run_macro(tmp_path, "run", deck)
    assert np.allclose(read_sweep, sweep) and np.allclose(read_points, points)
