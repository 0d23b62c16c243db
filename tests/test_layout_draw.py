"""The layout script, drawn several times at once as the fault builds do."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "farvis_core.py"
DRAWS = 6


def test_draws_at_once_all_finish_alike(tmp_path):
    # the kit's PCell library writes its preprocessed modules under fixed names in the
    # temporary folder; without a folder of each draw's own, one deletes another's mid-load
    runs = [subprocess.Popen([sys.executable, str(SCRIPT), "--gds", str(tmp_path / f"core{i}.gds")],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for i in range(DRAWS)]
    logs = [run.communicate(timeout=300)[0] for run in runs]
    for run, log in zip(runs, logs):
        assert run.returncode == 0, log
    first = db.Layout()
    first.read(str(tmp_path / "core0.gds"))
    for i in range(1, DRAWS):
        other = db.Layout()
        other.read(str(tmp_path / f"core{i}.gds"))
        assert db.LayoutDiff().compare(first, other), f"draw {i} differs from draw 0"


def test_every_cell_drawn_at_once(tmp_path):
    scripts = [SCRIPT.parent / f"farvis_{cell}.py" for cell in ("core", "mirror", "buffer", "startup", "tapsel")]
    runs = [(script, subprocess.Popen([sys.executable, str(script), "--gds", str(tmp_path / f"{script.stem}_{copy}.gds")],
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
            for script in scripts for copy in range(2)]
    for script, run in runs:
        log = run.communicate(timeout=300)[0]
        assert run.returncode == 0, f"{script.name}: {log}"
