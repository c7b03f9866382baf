"""Step-response plot of one loop-bench run: the output's time error after the start, transistors
against the edge-by-edge model.

    python3 tools/plot_step.py RUNDIR OUT.png [TITLE]

Reads RUNDIR/step.txt, written by benches/loop.py: three columns, the time after the first feedback
edge (s), the transistor run's output time error and the model's (s), at each reference edge; its
header line gives the step. A missing, empty or garbled file ends the script with an error and no plot.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_lock import load as load_columns  # noqa: E402


def load(path):
    return load_columns(path, "step response", columns=3, tool="plot_step")


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: plot_step.py RUNDIR OUT.png [TITLE]")
    rundir, out = Path(argv[1]), Path(argv[2])
    t, te_tr, te_model = load(rundir / "step.txt")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=100,
                               gridspec_kw={"height_ratios": [3, 1]})
    a.plot(t * 1e6, te_tr * 1e12, lw=1.0, label="transistors (schematic)")
    a.plot(t * 1e6, te_model * 1e12, lw=1.0, ls="--", label="edge-by-edge model")
    a.set_ylabel("output time error (ps)")
    a.legend(fontsize=8)
    a.grid(alpha=0.3)
    b.plot(t * 1e6, (te_tr - te_model) * 1e12, lw=0.8, color="k")
    b.set_ylabel("difference (ps)")
    b.set_xlabel("time after the first feedback edge (us)")
    b.grid(alpha=0.3)
    a.set_title(argv[3] if len(argv) == 4 else f"loop bench, {rundir.name}", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"plot_step: wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
