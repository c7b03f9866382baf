"""Closed-loop measurements from an ngspice transient: time interval error at lock, the reference
spur, the phase error at the detector and the supply power.

    python3 tools/loopmeas.py WRDATA --vectors clk,ref,fb,i(vdda),i(vddd) \
        --fref 150e6 --n 24.3 --window 200e-9 --clock clk --supply 'i(vdda)=1.2' --supply 'i(vddd)=1.2'

prints
    lock_tie_pp_ps = X
    ref_spur_dbc = X
    power_mw = X          (only when at least one --supply is given)

and exits non-zero, with the reason on stderr, on a missing, empty or garbled file, a vector that is
not there, too few edges, a missing or extra edge, or a figure that is not a number.

Input: the text written by ngspice `wrdata FILE v(a) v(b) ...`, either as pairs of columns
(time value time value ...; the default) or with one time column (`set wr_singlescale`); a first
line of vector names (`set wr_vecnames`) is read as the names, else --vectors names the value
columns in order. The functions below also take numpy arrays.

Definitions
- Edges: rising crossings of a threshold (linear interpolation between samples).
- TIE: over a window, with consecutive edges t_0 .. t_K, tie_k = t_k - t_0 - k / f_ideal against an
  ideal clock at f_ideal = N * f_ref aligned in phase alone (its frequency is not fitted). Every
  interval t_k - t_(k-1) must lie within 0.5 .. 1.5 of 1/f_ideal, else an edge is missing or extra
  and the measurement fails. lock_tie_pp_ps is max(tie) - min(tie) over the window, in ps.
- Reference spur: a least-squares fit to the TIE of a constant, a ramp and a sine and cosine at
  f_ref, 2 f_ref and 3 f_ref, jointly. Each harmonic's amplitude A (s) is a phase modulation of
  phi = 2 pi f_out A (rad), whose first sideband is phi/2 of the carrier in the narrow-band
  phase-modulation estimate (phi << 1): 20 log10(phi / 2) dBc. ref_spur_dbc is the largest of the
  three, the worst reference sideband.
- Phase error at the detector: for each reference rising edge, the nearest divider-output rising
  edge, t_fb - t_ref in ps: positive when fb lags ref.
- Power: the mean over the window of the sum of V * (-i) for each supply source. ngspice gives
  i(vsource) positive into the source's + terminal, so a supply that delivers power shows a
  negative current; a negative total power means a wrong sign or column and fails.
- Oscillator offset against a tuning curve (vco_offset_ppm): over a span, the cycles of the
  oscillator counted between its first and last rising edge there, against the cycles that the curve
  f(vtune) gives over the same time along the run's own vtune (the integral of f(vtune(t)) dt on the
  simulator's time points, trapezoidal, vtune interpolated at the two edges): (counted / curve - 1)
  in ppm, positive when the oscillator runs above the curve. The curve is the model's; vtune moves
  during the span, so the curve is judged along the run's own trajectory.
- Offset with the modulator removed (offset_without_modulator): the mean over a span of the phase
  errors at the detector, less the mean over the same reference edges of a second sequence that holds
  the modulator's own share of them (the model's phase errors with a matched pump, pll_model
  .matched_pump: a loop whose only error is the modulator's, run through the same loop); each
  reference edge of the span is paired with that sequence's edge within a quarter period of it.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


# ------------------------------------------------------------------------------- reading wrdata

def read_wrdata(path, names=None):
    """Read an ngspice wrdata file; return (time, {name: values}).

    names: the value columns' names in order; required unless the file has a header line.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = None
    try:
        [float(tok) for tok in lines[0].split()]
    except ValueError:
        header = lines[0].split()
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two data lines")
    ncol = len(lines[0].split())
    tokens = " ".join(lines).split()
    if len(tokens) != ncol * len(lines):
        raise MeasureError(f"{path}: lines with different numbers of columns")
    try:
        data = np.array(tokens, dtype=float).reshape(len(lines), ncol)
    except ValueError as err:
        raise MeasureError(f"{path}: not a number in the data ({err})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values in the data")
    # Pairs (time value time value ...) or one time column and the values.
    if ncol >= 2 and ncol % 2 == 0 and all(np.array_equal(data[:, 0], data[:, j]) for j in range(2, ncol, 2)):
        time, values = data[:, 0], [data[:, j] for j in range(1, ncol, 2)]
        if header is not None:
            header = [header[j] for j in range(1, len(header), 2)] if len(header) == ncol else header[1:]
    else:
        time, values = data[:, 0], [data[:, j] for j in range(1, ncol)]
        if header is not None and len(header) == ncol:
            header = header[1:]
    if names is None:
        names = header
    if names is None:
        raise MeasureError(f"{path}: no header line; give the vector names")
    if len(names) != len(values):
        raise MeasureError(f"{path}: {len(values)} value columns but {len(names)} names ({', '.join(names)})")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return time, dict(zip(names, values))


def pick(vectors, name):
    """The vector called name, or v(name)."""
    for key in (name, f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"no vector {name} (have {', '.join(vectors)})")


# ------------------------------------------------------------------------------------- edges

def rising_edges(time, value, threshold, t_start=-math.inf, t_end=math.inf):
    """Times of the rising crossings of threshold in [t_start, t_end], linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be one-dimensional arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("NaN or infinite samples")
    below = value < threshold
    idx = np.nonzero(below[:-1] & ~below[1:])[0]
    v0, v1 = value[idx], value[idx + 1]
    t0, t1 = time[idx], time[idx + 1]
    edges = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
    return edges[(edges >= t_start) & (edges <= t_end)]


def tie(edges, f_ideal, min_edges=8):
    """Time interval error of consecutive edges against an ideal clock at f_ideal aligned in phase
    alone: returns (edge times, tie in seconds). Fails on a missing or extra edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < min_edges:
        raise MeasureError(f"{edges.size} edges in the window, fewer than {min_edges}")
    period = 1.0 / f_ideal
    ratio = np.diff(edges) / period
    bad = np.nonzero((ratio < 0.5) | (ratio > 1.5))[0]
    if bad.size:
        k = bad[0]
        raise MeasureError(f"edge interval {ratio[k]:.3f} of the ideal period at t = {edges[k]:.6e} s: "
                           "an edge is missing or extra")
    k = np.arange(edges.size)
    return edges, edges - edges[0] - k * period


def tie_pp_ps(tie_s):
    return float(np.ptp(tie_s) * 1e12)


def ref_spur(edges, tie_s, f_ref, f_out, harmonics=(1, 2, 3)):
    """Reference sidebands from the TIE: returns (worst dBc, {harmonic: dBc}).

    Least-squares fit of a constant, a ramp and sine and cosine at each harmonic of f_ref, jointly;
    amplitude A -> phase amplitude phi = 2 pi f_out A -> 20 log10(phi/2) dBc, the narrow-band
    phase-modulation estimate of the first sideband at each offset (valid for phi << 1)."""
    edges = np.asarray(edges, dtype=float)
    tie_s = np.asarray(tie_s, dtype=float)
    span = edges[-1] - edges[0]
    if span * f_ref < 2:
        raise MeasureError(f"window of {span * f_ref:.2f} reference cycles, fewer than 2")
    t = edges - edges[0]
    cols = [np.ones_like(t), t / span]
    for h in harmonics:
        w = 2 * math.pi * h * f_ref * t
        cols += [np.cos(w), np.sin(w)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), tie_s, rcond=None)
    levels = {}
    for i, h in enumerate(harmonics):
        amp = math.hypot(coef[2 + 2 * i], coef[3 + 2 * i])
        phi = 2 * math.pi * f_out * amp
        levels[h] = 20 * math.log10(phi / 2) if phi > 0 else -math.inf
    worst = max(levels.values())
    return worst, levels


def phase_error(ref_edges, fb_edges, f_ref):
    """Phase error at the detector: for each reference edge with a divider edge within half a
    reference period, (t_ref, t_fb - t_ref) in (s, ps); positive when fb lags ref."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or divider edges")
    j = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1) if fb_edges.size > 1 else np.zeros(ref_edges.size, int)
    if fb_edges.size > 1:
        earlier = fb_edges[j - 1]
        later = fb_edges[j]
        nearest = np.where(np.abs(earlier - ref_edges) <= np.abs(later - ref_edges), earlier, later)
    else:
        nearest = np.full(ref_edges.size, fb_edges[0])
    err = nearest - ref_edges
    keep = np.abs(err) < 0.5 / f_ref
    return ref_edges[keep], err[keep] * 1e12


def power_mw(time, supplies, t_start=-math.inf, t_end=math.inf):
    """Mean delivered power in mW over [t_start, t_end]; supplies: list of (volts, current array)
    with ngspice's sign (positive into the + terminal)."""
    time = np.asarray(time, dtype=float)
    sel = (time >= t_start) & (time <= t_end)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("fewer than two samples in the power window")
    ts = time[sel]
    total = np.zeros_like(ts)
    for volts, current in supplies:
        total += volts * -np.asarray(current, dtype=float)[sel]
    # Time-weighted mean: ngspice's steps are not uniform.
    mean = np.trapezoid(total, ts) / (ts[-1] - ts[0])
    if not math.isfinite(mean):
        raise MeasureError("power is not a number")
    if mean < 0:
        raise MeasureError(f"supplies absorb {-mean * 1e3:.3f} mW: wrong current sign or column")
    return float(mean * 1e3)


def vco_offset_ppm(time, vtune, edges, curve, t_from, t_to, min_edges=10):
    """The oscillator's rising edges EDGES against the tuning curve CURVE (a function of an array of
    vtune values giving Hz) along the run's own TIME, VTUNE over [t_from, t_to]: (cycles counted /
    cycles of the curve - 1) * 1e6. MeasureError on a garbled input, under MIN_EDGES edges in the
    span, a span outside the data, or a curve that does not give positive finite frequencies."""
    time = np.asarray(time, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != vtune.shape or time.size < 2:
        raise MeasureError("time and vtune must be one-dimensional arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vtune)) and np.all(np.isfinite(edges))):
        raise MeasureError("NaN or infinite samples")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(edges) <= 0):
        raise MeasureError("time or the edges do not increase")
    if not (t_to > t_from and t_from >= time[0] and t_to <= time[-1]):
        raise MeasureError(f"span {t_from:.4e}..{t_to:.4e} s is empty or outside the data {time[0]:.4e}..{time[-1]:.4e} s")
    e = edges[(edges >= t_from) & (edges <= t_to)]
    if e.size < min_edges:
        raise MeasureError(f"{e.size} oscillator edges in the span, fewer than {min_edges}")
    inside = (time > e[0]) & (time < e[-1])
    t = np.concatenate([[e[0]], time[inside], [e[-1]]])
    v = np.concatenate([[np.interp(e[0], time, vtune)], vtune[inside], [np.interp(e[-1], time, vtune)]])
    f = np.asarray(curve(v), dtype=float)
    if f.shape != v.shape or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError("the tuning curve gives no positive finite frequency along the run")
    model = float(np.trapezoid(f, t))
    return ((e.size - 1) / model - 1.0) * 1e6


def offset_without_modulator(t_ref, err, t_mod, err_mod, t_from, t_to, period, min_edges=5):
    """(offset, modulator share), in the units of ERR: the mean of ERR at the reference edges T_REF in
    [t_from, t_to] less the mean of ERR_MOD at the edges T_MOD paired with them (within a quarter of
    PERIOD), and that second mean. MeasureError on a garbled input, under MIN_EDGES edges in the span,
    an edge without its pair, or a non-finite value."""
    t_ref, err = np.asarray(t_ref, dtype=float), np.asarray(err, dtype=float)
    t_mod, err_mod = np.asarray(t_mod, dtype=float), np.asarray(err_mod, dtype=float)
    if t_ref.shape != err.shape or t_mod.shape != err_mod.shape or t_ref.ndim != 1 or t_mod.ndim != 1:
        raise MeasureError("each sequence needs its times and values as one-dimensional arrays of one length")
    if t_mod.size < 2 or np.any(np.diff(t_mod) <= 0):
        raise MeasureError("the modulator's sequence has fewer than two edges or its times do not increase")
    if not (period > 0 and t_to > t_from):
        raise MeasureError("no period or an empty span")
    sel = (t_ref >= t_from) & (t_ref <= t_to)
    if np.count_nonzero(sel) < min_edges:
        raise MeasureError(f"{np.count_nonzero(sel)} reference edges in the span, fewer than {min_edges}")
    tr, er = t_ref[sel], err[sel]
    j = np.clip(np.searchsorted(t_mod, tr), 1, t_mod.size - 1)
    j = np.where(np.abs(t_mod[j - 1] - tr) <= np.abs(t_mod[j] - tr), j - 1, j)
    if np.any(np.abs(t_mod[j] - tr) > 0.25 * period):
        raise MeasureError("a reference edge of the span has no edge of the modulator's sequence within a quarter period")
    em = err_mod[j]
    if not (np.all(np.isfinite(er)) and np.all(np.isfinite(em))):
        raise MeasureError("NaN or infinite phase errors in the span")
    share = float(np.mean(em))
    return float(np.mean(er)) - share, share


# ---------------------------------------------------------------------------------- the figures

def measure(time, vectors, f_ref, n, window, clock="clk", threshold=0.6, supplies=(), t_end=None):
    """All figures of the locked window, the last `window` seconds before t_end (default: end)."""
    t_end = float(time[-1]) if t_end is None else t_end
    t_start = t_end - window
    if t_start < time[0]:
        raise MeasureError(f"window starts at {t_start:.3e} s, before the data ({time[0]:.3e} s)")
    f_out = n * f_ref
    edges, tie_s = tie(rising_edges(time, pick(vectors, clock), threshold, t_start, t_end), f_out)
    worst, levels = ref_spur(edges, tie_s, f_ref, f_out)
    figures = {"lock_tie_pp_ps": tie_pp_ps(tie_s), "ref_spur_dbc": worst}
    for h, level in levels.items():
        figures[f"ref_spur_h{h}_dbc"] = level
    if supplies:
        figures["power_mw"] = power_mw(time, [(v, pick(vectors, name)) for name, v in supplies], t_start, t_end)
    for key, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{key} is not a finite number")
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("wrdata")
    ap.add_argument("--vectors", help="comma-separated names of the value columns, in order (else the file's header)")
    ap.add_argument("--fref", type=float, required=True, help="reference frequency, Hz")
    ap.add_argument("--n", type=float, required=True, help="division ratio: f_out = n * fref")
    ap.add_argument("--window", type=float, required=True, help="length of the locked window at the end, s")
    ap.add_argument("--tend", type=float, help="end of the window, s (default: the last sample)")
    ap.add_argument("--clock", default="clk", help="output clock vector (default clk)")
    ap.add_argument("--threshold", type=float, default=0.6, help="crossing threshold, V (default 0.6)")
    ap.add_argument("--supply", action="append", default=[], metavar="NAME=VOLTS",
                    help="a supply current vector and its voltage; repeat for each supply")
    ap.add_argument("--ref", help="reference vector, for --phase-out")
    ap.add_argument("--fb", help="divider-output vector, for --phase-out")
    ap.add_argument("--phase-out", help="write 't_s phase_error_ps' lines over the whole run to this file")
    ap.add_argument("--verbose", action="store_true", help="also print each harmonic's sideband")
    args = ap.parse_args(argv)
    try:
        names = args.vectors.split(",") if args.vectors else None
        time, vectors = read_wrdata(args.wrdata, names)
        supplies = []
        for item in args.supply:
            name, sep, volts = item.rpartition("=")
            if not sep:
                raise MeasureError(f"--supply {item}: expected NAME=VOLTS")
            supplies.append((name, float(volts)))
        figures = measure(time, vectors, args.fref, args.n, args.window, args.clock, args.threshold,
                          supplies, args.tend)
        if args.phase_out:
            if not (args.ref and args.fb):
                raise MeasureError("--phase-out needs --ref and --fb")
            t_ref, err = phase_error(rising_edges(time, pick(vectors, args.ref), args.threshold),
                                     rising_edges(time, pick(vectors, args.fb), args.threshold), args.fref)
            np.savetxt(args.phase_out, np.column_stack([t_ref, err]), header="t_s phase_error_ps")
    except (MeasureError, ValueError) as err:
        print(f"loopmeas: {err}", file=sys.stderr)
        return 2
    for key in ("lock_tie_pp_ps", "ref_spur_dbc", "power_mw"):
        if key in figures:
            print(f"{key} = {figures[key]:.4g}")
    if args.verbose:
        for key, value in figures.items():
            if key.startswith("ref_spur_h"):
                print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
