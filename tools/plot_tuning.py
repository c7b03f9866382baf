"""Tuning curves of the VCO from one vco-bench table: frequency against vtune for every coarse band.

    python3 tools/plot_tuning.py VCO_TABLE.csv OUT.png [TITLE]

Reads the table that benches/vco.py writes in its run folder (columns deck, band, fine, vtune, f_ghz,
...; the rows of deck 'bands' are the coarse bands at the fine bank's middle code) and draws one line a band, with
the specification's output range (3.51 to 3.69 GHz) shaded. A missing file, a missing column or a
band with fewer than two points ends the script with an error and no plot.
"""
import csv
import sys
from pathlib import Path

RANGE_GHZ = (3.51, 3.69)


def curves(path):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"plot_tuning: {path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    need = {"deck", "band", "vtune", "f_ghz"}
    if not rows or not need <= set(rows[0]):
        raise SystemExit(f"plot_tuning: {path} lacks the columns {sorted(need)}")
    bands = {}
    try:
        for row in rows:
            if row["deck"] == "bands":
                bands.setdefault(int(row["band"]), []).append((float(row["vtune"]), float(row["f_ghz"])))
    except ValueError as error:
        raise SystemExit(f"plot_tuning: {path}: {error}")
    if not bands or any(len(points) < 2 for points in bands.values()):
        raise SystemExit(f"plot_tuning: {path} has a band with fewer than two points, or no band")
    return {band: sorted(points) for band, points in sorted(bands.items())}


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: plot_tuning.py VCO_TABLE.csv OUT.png [TITLE]")
    bands = curves(argv[1])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.axhspan(*RANGE_GHZ, color="0.9", label="output range")
    for band, points in bands.items():
        ax.plot([p[0] for p in points], [p[1] for p in points], lw=0.8, color=plt.cm.viridis(band / max(bands)))
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(argv[3] if len(argv) == 4 else "VCO tuning curves", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(argv[2])
    print(f"plot_tuning: wrote {argv[2]} ({len(bands)} bands)")


if __name__ == "__main__":
    main(sys.argv)
