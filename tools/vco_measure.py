"""Measurements of the VCO bench: frequency from the zero crossings of a differential waveform,
and the coarse-band, fine-bank and gain figures computed from those frequencies.

Every function raises MeasureError when its input is missing, garbled or too short to measure;
none returns a zero or a guess in place of a figure.
"""
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure can't be measured from the given input."""


def load_wave(path, columns=2, exact=False):
    """Read an ngspice `wrdata` file written with wr_singlescale: time then COLUMNS-1 vectors (with
    exact, a file of any other number of columns fails)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise MeasureError(f"waveform file {path} is garbled: {err}") from err
    if data.shape[0] < 3 or data.shape[1] < columns or (exact and data.shape[1] != columns):
        raise MeasureError(f"waveform file {path} has {data.shape} values, need >= 3 rows of {columns} columns")
    data = data[:, :columns]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform file {path} holds non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"waveform file {path}: time does not increase")
    return tuple(data[:, k] for k in range(columns))


def rising_crossings(t, v):
    """Times at which v crosses zero going up, linearly interpolated between time points."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite samples")
    below, above = v[:-1] < 0, v[1:] >= 0
    k = np.nonzero(below & above)[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def window_frequency(t, v, t0, t1, min_cycles=4):
    """Mean frequency over whole cycles between the first and last rising zero crossing in [t0, t1]."""
    if not t1 > t0:
        raise MeasureError(f"empty window {t0}..{t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s lies outside the waveform {t[0]:.4g}..{t[-1]:.4g} s")
    m = (t >= t0) & (t <= t1)
    crossings = rising_crossings(t[m], v[m])
    if crossings.size < min_cycles + 1:
        raise MeasureError(f"{crossings.size} rising crossings in {t0:.4g}..{t1:.4g} s, need {min_cycles + 1}")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def window_mean(t, x, t0, t1):
    """Time average of x over [t0, t1] (trapezoidal, on the simulator's own time points)."""
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise MeasureError(f"fewer than 2 points in {t0:.4g}..{t1:.4g} s")
    return float(np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0]))


def _checked(values, name, least=2):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{name}: need at least {least} values, got {values.size}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{name}: frequencies must be finite and positive")
    return values


def band_figures(f_low, f_mid, f_high):
    """Coarse-band figures from each band's frequency at the lowest, middle and highest tuning
    voltage, listed by band code. The bank must be monotonic in code (either direction).

    overlap_min_pct: least over adjacent bands of the overlap of their tuning ranges as a share of
      the step between their middle frequencies; coarse_step_max_pct: largest step between adjacent
      codes at the middle voltage as a share of their mean frequency; coarse_span_pct: the whole
      coarse span at the middle voltage as a share of its centre."""
    f_low, f_mid, f_high = (_checked(x, n) for x, n in ((f_low, "f_low"), (f_mid, "f_mid"), (f_high, "f_high")))
    if not f_low.size == f_mid.size == f_high.size:
        raise MeasureError("f_low, f_mid and f_high must list the same bands")
    steps = np.diff(f_mid)
    if np.all(steps > 0):
        up = True
    elif np.all(steps < 0):
        up = False
    else:
        bad = int(np.nonzero(np.sign(steps) != np.sign(steps[0]))[0][0])
        raise MeasureError(f"coarse bank not monotonic in code between codes {bad} and {bad + 1}")
    lo, hi = np.minimum(f_low, f_high), np.maximum(f_low, f_high)
    if up:
        overlap = (hi[:-1] - lo[1:]) / steps
    else:
        overlap = (hi[1:] - lo[:-1]) / -steps
    step_pct = np.abs(steps) / ((f_mid[1:] + f_mid[:-1]) / 2) * 100
    span = abs(f_mid[-1] - f_mid[0]) / ((f_mid[-1] + f_mid[0]) / 2) * 100
    return {"overlap_min_pct": float(np.min(overlap) * 100), "overlap_min_at": int(np.argmin(overlap)),
            "coarse_step_max_pct": float(np.max(step_pct)), "coarse_step_max_at": int(np.argmax(step_pct)),
            "coarse_span_pct": float(span)}


def fine_unit_max_pct(f_fine):
    """Largest step between adjacent fine codes as a share of their mean frequency."""
    f = _checked(f_fine, "f_fine")
    return float(np.max(np.abs(np.diff(f)) / ((f[1:] + f[:-1]) / 2)) * 100)


def fine_not_rising(f_fine):
    """The codes k (listed by code from 0) at which the fine bank does not rise to code k + 1: the steps that
    break its monotonicity (a higher fine code must be a higher frequency). Empty for a rising bank."""
    f = _checked(f_fine, "f_fine")
    return [int(k) for k in np.nonzero(np.diff(f) <= 0)[0]]


def fine_span_pct(f_fine, mid):
    """(down, up): the fine bank's span below and above code MID, (f[mid] - f[0]) / f[mid] and
    (f[-1] - f[mid]) / f[mid] in %, for frequencies listed by code from 0 (signed: a bank that falls
    gives negative spans)."""
    f = _checked(f_fine, "f_fine")
    if not (isinstance(mid, int) and 0 < mid < f.size - 1):
        raise MeasureError(f"middle code {mid!r} is not inside codes 0..{f.size - 1}")
    return float((f[mid] - f[0]) / f[mid] * 100), float((f[-1] - f[mid]) / f[mid] * 100)


def gain_mhz_per_v(f_a, f_b, v_a, v_b):
    """Oscillator gain from two frequencies at two tuning voltages (signed: MHz per volt)."""
    for x in (f_a, f_b, v_a, v_b):
        if not (isinstance(x, (int, float)) and math.isfinite(x)):
            raise MeasureError("gain needs four finite numbers")
    if v_a == v_b:
        raise MeasureError("gain needs two different tuning voltages")
    return (f_b - f_a) / (v_b - v_a) / 1e6


def nearest(values, target):
    """Index of the value nearest target."""
    values = _checked(values, "values", least=1)
    return int(np.argmin(np.abs(values - target)))
