"""Settling time of a waveform from ngspice (a wrdata file): used by the bias cell's bench.

settle_time gives the time from an event (pd's fall) to the moment a waveform enters a band of
+-TOL about its final value for the last time. It raises MeasureError rather than return a figure it
could not measure: a waveform that is outside the band at its end, or that enters it too close to its
end to show that it stays there, never settled; a file that is missing or garbled fails in
edges.read_wrdata.
"""
import numpy as np

from edges import MeasureError, read_wrdata  # noqa: F401  (read_wrdata: the benches read through here)


def settle_time(time, value, final, t_event, tol=0.02, hold=None):
    """Seconds from T_EVENT until VALUE last enters final +- tol x |final| and stays there.

    The crossing of the band's edge is interpolated linearly between samples. A waveform already in
    the band at T_EVENT and never leaving it settles at 0. HOLD (s, default a tenth of the time after
    T_EVENT) is how long the waveform must stay in the band before the end of the record: a later
    entry is not shown to be final and fails, as does a waveform outside the band at its end.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value differ in shape or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    final = float(final)
    if not np.isfinite(final) or final == 0.0:
        raise MeasureError(f"final value {final!r}: no relative band about it")
    if not time[0] <= t_event < time[-1]:
        raise MeasureError(f"event at {t_event:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    if not 0 < tol < 1:
        raise ValueError(f"tol {tol!r}")
    if hold is None:
        hold = 0.1 * (time[-1] - t_event)
    band = tol * abs(final)
    after = time >= t_event
    t, v = time[after], value[after]
    if t[0] > t_event:
        # the sample before the event, so that the record starts at the event
        k = np.nonzero(~after)[0][-1]
        t = np.concatenate(([time[k]], t))
        v = np.concatenate(([value[k]], v))
    error = np.abs(v - final)
    outside = error > band
    if outside[-1]:
        raise MeasureError(f"never settled: {v[-1]:.6g} at the end, final {final:.6g} +- {band:.3g}")
    if not outside.any():
        return 0.0
    k = np.nonzero(outside)[0][-1]          # last sample outside; k + 1 is inside
    e0, e1 = error[k], error[k + 1]
    t_in = t[k] + (e0 - band) * (t[k + 1] - t[k]) / (e0 - e1)
    if time[-1] - t_in < hold:
        raise MeasureError(f"not shown settled: in the band only from {t_in:.4g} s, "
                           f"less than {hold:.3g} s before the end ({time[-1]:.4g} s)")
    return max(t_in - t_event, 0.0)
