"""tools/plot_lock.py: a plot from good traces; a missing or garbled trace fails."""
import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parents[1] / "tools/plot_lock.py"


def write_traces(folder):
    t = np.linspace(0, 1e-6, 50)
    np.savetxt(folder / "vtune.txt", np.column_stack([t, 0.56 + 0.01 * np.exp(-t / 3e-7)]), header="t_s vtune_v")
    np.savetxt(folder / "phase_error.txt", np.column_stack([t, -1000 * np.exp(-t / 3e-7)]), header="t_s phase_error_ps")


def run(folder, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(out)], capture_output=True, text=True)


def test_writes_a_png(tmp_path):
    write_traces(tmp_path)
    done = run(tmp_path, tmp_path / "lock.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "lock.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_trace_fails(tmp_path):
    write_traces(tmp_path)
    (tmp_path / "vtune.txt").unlink()
    done = run(tmp_path, tmp_path / "lock.png")
    assert done.returncode != 0 and "missing" in done.stderr
    assert not (tmp_path / "lock.png").exists()


def test_garbled_trace_fails(tmp_path):
    write_traces(tmp_path)
    (tmp_path / "phase_error.txt").write_text("# t_s phase_error_ps\n1e-9 abc\n2e-9\n")
    done = run(tmp_path, tmp_path / "lock.png")
    assert done.returncode != 0
    assert not (tmp_path / "lock.png").exists()
