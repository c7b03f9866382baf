"""The output's phase noise by source, from the model bench's jitter estimate (a model estimate, from
.noise and simulated sensitivities).

    python3 tools/plot_noise.py NOISE.json OUT.png [RUN]

Reads the noise.json that the model bench writes at the slow corner (model/bench.py jitter_figures,
model/noise.py combine): the offset grid freq_hz, each source's one-sided S_phi (rad^2/Hz) under
"sources", the total, the integration band band_hz and jitter_rms_ps. Draws L(f) = 10 log10(S_phi / 2)
dBc/Hz from 10 kHz to 100 MHz, one curve a source and the total, the integration band marked; the title
names RUN (default: the json's "run") and says "model estimate". A missing, empty or garbled file (a
missing key, a spectrum of the wrong length, a negative or non-finite value) ends the script with an
error and no plot.
"""
import json
import math
import sys
from pathlib import Path

import numpy as np

F_PLOT = (10e3, 100e6)


def fail(message):
    print(f"plot_noise: {message}", file=sys.stderr)
    raise SystemExit(1)


def load(path):
    """(freq, {source: S_phi}, total, band, jitter_ps, run, op) from a noise.json; fails on a bad file."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        d = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        fail(f"{path} is not JSON ({err})")
    for key in ("freq_hz", "sources", "total", "band_hz", "jitter_rms_ps", "estimate"):
        if not isinstance(d, dict) or key not in d:
            fail(f"{path} has no {key!r}")
    try:
        f = np.asarray(d["freq_hz"], float)
        total = np.asarray(d["total"], float)
        sources = {str(k): np.asarray(v, float) for k, v in d["sources"].items()}
        band = [float(x) for x in d["band_hz"]]
        jit = float(d["jitter_rms_ps"])
    except (TypeError, ValueError, AttributeError):
        fail(f"{path}: a spectrum or figure is not numeric")
    if f.ndim != 1 or f.size < 10 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        fail(f"{path}: freq_hz is not an ascending positive grid")
    if f[0] > F_PLOT[0] * (1 + 1e-9) or f[-1] < F_PLOT[1] * (1 - 1e-9):
        fail(f"{path}: freq_hz does not span {F_PLOT[0]:g} to {F_PLOT[1]:g} Hz")
    if not sources:
        fail(f"{path}: no sources")
    for name, s in list(sources.items()) + [("total", total)]:
        if s.shape != f.shape:
            fail(f"{path}: {name} has {s.size} values, the grid {f.size}")
        if not np.all(np.isfinite(s)) or np.any(s < 0):
            fail(f"{path}: {name} has a negative or non-finite value")
    if not np.allclose(np.sum(list(sources.values()), axis=0), total, rtol=1e-9, atol=0):
        fail(f"{path}: the total is not the sum of the sources")
    if len(band) != 2 or not 0 < band[0] < band[1] or not math.isfinite(jit) or jit <= 0:
        fail(f"{path}: band_hz or jitter_rms_ps is garbled")
    return f, sources, total, band, jit, d.get("run", path.parent.name), d.get("op", {}), d["estimate"]


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: plot_noise.py NOISE.json OUT.png [RUN]")
    f, sources, total, band, jit, run, op, estimate = load(argv[1])
    run = argv[3] if len(argv) == 4 else run
    out = Path(argv[2])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sel = (f >= F_PLOT[0] * (1 - 1e-9)) & (f <= F_PLOT[1] * (1 + 1e-9))

    def dbc(s):
        with np.errstate(divide="ignore"):
            return 10 * np.log10(s[sel] / 2)

    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    order = sorted(sources, key=lambda k: -float(np.max(sources[k][sel])))
    cmap = plt.get_cmap("tab20")
    for i, name in enumerate(order):
        ax.semilogx(f[sel], dbc(sources[name]), lw=0.9, color=cmap(i % 20), label=name)
    ax.semilogx(f[sel], dbc(total), lw=1.8, color="k", label=f"total ({jit:.3g} ps rms)")
    ax.axvspan(band[0], band[1], color="0.92", zorder=0)
    for x in band:
        ax.axvline(x, color="0.5", lw=0.7, ls="--")
    top = float(np.max(dbc(total)))
    ax.set_ylim(top - 110, top + 10)
    ax.set_xlim(*F_PLOT)
    ax.set_xlabel("offset from the carrier (Hz); shaded: the integration band")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(alpha=0.3, which="major", lw=0.4)
    ax.legend(fontsize=6, ncol=3, loc="lower left")
    where = f" at {op['f_out_hz'] / 1e9:.3g} GHz" if "f_out_hz" in op else ""
    import textwrap
    title = "\n".join([f"Output phase noise by source{where}: {estimate}"] + textwrap.wrap(str(run), 100))
    ax.set_title(title, fontsize=7.5)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80, pil_kwargs={"optimize": True})
    print(f"plot_noise: wrote {out} ({out.stat().st_size} bytes)")


if __name__ == "__main__":
    main(sys.argv)
