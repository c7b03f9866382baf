"""Edge times, duty cycle and divide-ratio checks on waveforms from ngspice (wrdata files).

Used by the div and buf benches. Every function raises MeasureError rather than return a figure it
could not measure: a missing file, a garbled line, a waveform that never crosses the level or too
few edges all fail.
"""
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A figure could not be measured from the waveform."""


def read_wrdata(path, columns):
    """Read an ngspice `wrdata` file of COLUMNS vectors: returns (time, [v1, v2, ...]).

    wrdata writes a time column before each vector; all time columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(x) for x in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numbers: {line[:60]!r}") from None
        if len(values) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * columns}")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} rows, too few")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def crossings(time, value, level, direction):
    """Times (linear interpolation) where VALUE crosses LEVEL, direction 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds non-finite values")
    above = value > level
    if direction == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[idx], value[idx + 1]
    t0, t1 = time[idx], time[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def duty(time, value, level, start=0.0, min_cycles=4):
    """Duty cycle in percent (mean over the whole cycles after START), and the worst single cycle.

    Returns (mean_pct, worst_pct) where worst is the cycle farthest from 50%.
    """
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if rises.size < min_cycles + 1:
        raise MeasureError(f"{rises.size} rising edges after {start:g} s, need {min_cycles + 1}")
    highs = []
    for a, b in zip(rises[:-1], rises[1:]):
        f = falls[(falls > a) & (falls < b)]
        if f.size != 1:
            raise MeasureError(f"cycle at {a:.4g} s has {f.size} falling edges")
        highs.append((f[0] - a) / (b - a))
    highs = 100.0 * np.array(highs)
    mean = 100.0 * float(np.sum([h / 100.0 * (b - a) for h, a, b in zip(highs, rises[:-1], rises[1:])])
                         / (rises[-1] - rises[0]))
    worst = float(highs[np.argmax(np.abs(highs - 50.0))])
    return mean, worst


def clock_duty(time, value, level, start=0.0, min_cycles=4):
    """Duty cycle of a clock output that may have stopped: (mean_pct, worst_pct, stuck).

    A waveform that does not cross LEVEL at all after START is a clock stuck at one level: its duty is
    100% if it stays above LEVEL and 0% if it stays below (stuck is then True). A waveform that does
    cross is measured by duty(), which fails on too few cycles or a garbled cycle; a window after
    START with fewer than two samples fails.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds non-finite values")
    window = value[time >= start]
    if window.size < 2:
        raise MeasureError(f"{window.size} samples after {start:g} s")
    if np.all(window > level):
        return 100.0, 100.0, True
    if np.all(window <= level):
        return 0.0, 0.0, True
    mean, worst = duty(time, value, level, start=start, min_cycles=min_cycles)
    return mean, worst, False


def cycle_counts(rises, fin, tolerance=0.2):
    """Lengths of the intervals between RISES in input periods (1/FIN), as integers.

    Fails if an interval is not within TOLERANCE of a whole number of input periods.
    """
    rises = np.asarray(rises, float)
    if rises.size < 2:
        raise MeasureError("fewer than two edges")
    counts = np.diff(rises) * fin
    whole = np.rint(counts)
    bad = np.abs(counts - whole) > tolerance
    if np.any(bad):
        k = int(np.argmax(bad))
        raise MeasureError(f"interval {k} is {counts[k]:.3f} input periods, not a whole number")
    return whole.astype(int)


def logic_at(time, value, at, vdd):
    """Logic level (0/1) of VALUE at times AT; fails if a sample is between 20% and 80% of vdd."""
    sampled = np.interp(at, time, value)
    if np.any((sampled > 0.2 * vdd) & (sampled < 0.8 * vdd)):
        raise MeasureError("a logic sample sits between 20% and 80% of the supply")
    return (sampled > 0.5 * vdd).astype(int)


def ratio_check(rises, fin, ratio_codes, base=16, lag=1):
    """Compare each fb period with the ratio code in force.

    RISES are fb rising edges; RATIO_CODES[n] is the ratio code read during period n (between rise n and
    rise n+1). With LAG periods of pipeline, period n (rise n to n+1) must last base + code[n - lag]
    input periods. Returns a list of (period index, code, expected, measured).
    """
    counts = cycle_counts(rises, fin)
    codes = list(ratio_codes)
    if len(codes) < len(counts):
        raise MeasureError("fewer ratio codes than periods")
    rows = []
    for n in range(lag, len(counts)):
        code = codes[n - lag]
        rows.append((n, code, base + code, int(counts[n])))
    if not rows:
        raise MeasureError("no period to check")
    return rows
