"""Lock-transient plot of one loop-bench run: tuning voltage and phase error against time.

    python3 tools/plot_lock.py RUNDIR OUT.png [TITLE]

Reads RUNDIR/vtune.txt (t_s vtune_v) and RUNDIR/phase_error.txt (t_s phase_error_ps: the feedback
edge's time less the reference edge's, at each reference edge), both written by benches/loop.py.
A missing, empty or garbled file ends the script with an error and no plot.
"""
import sys
from pathlib import Path

import numpy as np


def load(path, name, columns=2, tool="plot_lock"):
    """The COLUMNS columns of a numeric text file, each as an array; a missing file, a file that is
    not COLUMNS columns of finite numbers or one of fewer than two rows ends the script (TOOL names
    the script in the message, NAME the trace)."""
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"{tool}: {path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{tool}: {path} is not {columns} columns of numbers: {error}")
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise SystemExit(f"{tool}: {path} holds no usable {name}")
    return tuple(data[:, k] for k in range(columns))


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: plot_lock.py RUNDIR OUT.png [TITLE]")
    rundir, out = Path(argv[1]), Path(argv[2])
    t_v, vtune = load(rundir / "vtune.txt", "tuning voltage trace")
    t_e, err = load(rundir / "phase_error.txt", "phase error trace")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=100)
    a.plot(t_v * 1e6, vtune, lw=0.8)
    a.set_ylabel("vtune (V)")
    a.grid(alpha=0.3)
    b.plot(t_e * 1e6, err / 1e3, lw=0.8, marker=".", ms=2)
    b.set_ylabel("phase error (ns)")
    b.set_xlabel("time (us)")
    b.grid(alpha=0.3)
    a.set_title(argv[3] if len(argv) == 4 else f"loop bench, {rundir.name}", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"plot_lock: wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
