"""tools/plot_tuning.py: a plot from a good table; a missing or garbled table fails."""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "tools/plot_tuning.py"
HEAD = "deck,band,fine,vtune,f_ghz\n"


def run(table, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(table), str(out)], capture_output=True, text=True)


def test_writes_a_png(tmp_path):
    table = tmp_path / "t.csv"
    table.write_text(HEAD + "".join(f"bands,{b},8,{v},{3.4 + 0.01 * b + 0.1 * v:.4f}\n" for b in range(4) for v in (0.3, 0.6, 0.9))
                     + "fine,2,0,0.6,3.41\n")
    done = run(table, tmp_path / "t.png")
    assert done.returncode == 0, done.stderr
    assert "4 bands" in done.stdout
    assert (tmp_path / "t.png").read_bytes()[:4] == b"\x89PNG"


def test_missing_or_garbled_table_fails(tmp_path):
    assert run(tmp_path / "none.csv", tmp_path / "a.png").returncode != 0
    bad = tmp_path / "bad.csv"
    bad.write_text(HEAD + "bands,0,8,0.3,abc\nbands,0,8,0.6,3.5\n")
    assert run(bad, tmp_path / "b.png").returncode != 0
    lone = tmp_path / "lone.csv"
    lone.write_text(HEAD + "bands,0,8,0.3,3.5\n")
    assert run(lone, tmp_path / "c.png").returncode != 0
    assert not any((tmp_path / n).exists() for n in ("a.png", "b.png", "c.png"))
