"""tools/plot_step.py: a plot from a good step file; a missing or garbled file fails."""
import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parents[1] / "tools/plot_step.py"


def write_step(folder):
    t = np.linspace(0, 1e-6, 150)
    te = 1e-9 * (1 - np.exp(-t / 2e-7))
    np.savetxt(folder / "step.txt", np.column_stack([t, te, 0.98 * te]), header="t te_tr te_model")


def run(folder, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(out)], capture_output=True, text=True)


def test_writes_a_png(tmp_path):
    write_step(tmp_path)
    done = run(tmp_path, tmp_path / "step.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "step.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_file_fails(tmp_path):
    done = run(tmp_path, tmp_path / "step.png")
    assert done.returncode != 0 and "missing" in done.stderr
    assert not (tmp_path / "step.png").exists()


def test_two_columns_fail(tmp_path):
    np.savetxt(tmp_path / "step.txt", np.column_stack([np.arange(5.0), np.arange(5.0)]))
    done = run(tmp_path, tmp_path / "step.png")
    assert done.returncode != 0
    assert not (tmp_path / "step.png").exists()
