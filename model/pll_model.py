"""Edge-by-edge model of the UVULA-TICK loop, from the block parameters measured at one corner.

The loop is simulated event by event: reference edges, divider (fb) edges and the detector's reset.
Between two events every input is constant, and each block is advanced exactly:

Detector and pump (params["pump"])
    A two-flop detector: a reference edge sets UP, an fb edge sets DN; once both are set they stay on
    together for overlap_s after the later edge, then both clear. An edge that finds its flop already
    set is not seen (the detector's own cycle slip). The pump sources i_up(v1, icp) while UP is on and
    sinks i_dn(v1, icp) while DN is on, so with both on it delivers i_up - i_dn: a mismatch gives a net
    charge (i_up - i_dn) * overlap_s every cycle. The currents are interpolated linearly in the pump
    output v1 (and in the code between measured codes; beyond the measured output range the end
    values hold) and held for each piece of a pulse (at most MAX_PIECE_S long): a piecewise-constant
    input. So for a pair of edges at pin offset dt = t_ref - t_fb (= -pe; positive when fb comes
    first), the pump output at v, the model's own charge a cycle is
        Q_model(dt) = i_up(v) (overlap_s + max(-dt, 0)) - i_dn(v) (overlap_s + max(dt, 0)).
    With a charge table (params["pump"]["charge_table"], ChargeTable: the transistors' net charge a
    cycle Q_k at pin offsets dt_k, code c, the pump output at v_k), the detector and pump deliver
        Q(dt) = Q_model(dt) + r(dt),     r(dt_k) = Q_k - Q_model(dt_k) at (c, v_k),
    r linear in dt between the table's points and held at its end values beyond them (so beyond the
    table the charge goes on with the model's own pulses, whose slope is the pump's DC current). The
    pulses stay as above; at the reset the flop whose current adds r holds the pump on alone:
        r > 0: i_up for  tau = r / i_up(v1),     r < 0: i_dn for  tau = -r / i_dn(v1),
    v1 the pump output at the reset, so with tau within one piece the hold delivers r exactly, and the
    filter is integrated over it as over every pulse. At the table's code and output voltage the net
    charge is the table's; at another code r is interpolated linearly in the code between rows, or
    scaled by the mean pump current from the nearest row beyond them (ChargeTable.residual). The table
    is measured with the same offset every cycle, so r is a function of the pair's own offset alone:
    what the detector and pump keep from one cycle to the next is not in it.

Filter (params["filter"], the lpf cell, with params["loads"]), the lpf network as the loop loads it,
node voltages x = (v1 pump node, v2 on C2, v3 = vtune), C1 and C3 with the loads on their nodes
(loop_design.with_loads): C1 + c_in (the idle pump's output and its wire), C3 + c_vtune (the oscillating
VCO's mean load, the window monitor's input and vtune's wire), taken at one vtune for a whole run
(Params.load_vtune: the start's vtune, or vmid for a start outside the drift window):
    C1 dv1/dt = i - (v1 - v2)/R1 - (v1 - v3)/R3,   C2 dv2/dt = (v1 - v2)/R1,   C3 dv3/dt = (v1 - v3)/R3
    i.e. dx/dt = A x + B i. A = C^-1 (-G) with G the network's conductance Laplacian, so with
    S = C^-1/2 (-G) C^-1/2 = U diag(lam) U^T (symmetric, lam = 0 and two negative roots)
        A = V diag(lam) V^-1,  V = C^-1/2 U,  V^-1 = U^T C^1/2.
    For a constant i over h, in modal coordinates z = V^-1 x, b = V^-1 B:
        z(h) = e^(lam h) z + phi1 b i,           phi1 = (e^(lam h) - 1)/lam   (h at lam = 0)
        integral_0^h z = phi1 z + phi2 b i,      phi2 = (phi1 - h)/lam        (h^2/2 at lam = 0)
    which is the matrix exponential of the network, evaluated exactly.
    Preset (params["preset"], model/blocks.py's item 4b): the pump's preset switch ties v1 to vmid
    through the measured path, the switch's on-resistance plus vmid's source resistance,
    R_p = r_switch_ohm + r_vmid_ohm (one value for the whole run: the corner's, or another temperature's
    measurement through LoopModel.set_preset_path, as the model bench's cold starts take it), and the
    pump's currents are off:
        C1 dv1/dt = (vmid - v1)/R_p - (v1 - v2)/R1 - (v1 - v3)/R3,   C2 and C3 as above
    i.e. y = x - vmid obeys dy/dt = A_p y, A_p = C^-1 (-(G + e1 e1^T / R_p)), whose three roots lam_p
    are all negative (the slowest, about -1 / ((R_p + R1) C2), is the preset's time constant,
    Filter.preset_tau), evaluated in modal form as above with i = 0. vmid itself is the bias cell's
    measured level (held, not moved by the current it delivers: that is in r_vmid_ohm). A params dict
    without a preset section runs, but any period with preset high raises (LoopModel.set_codes; the
    model bench's cold start).

VCO (params["vco"])
    f(band, fine, vtune, T) = P_band,T(vtune) + fine_hz[fine]
    fine_hz[fine]: the fine code's offset from fine_mid, one table of N_FINE (32) for every band and
    temperature (model/blocks.py's: every code measured on the middle band at the corner's temperature,
    or where only fine 17 and 15 were, the line through them; monotonic in the code, zero at fine_mid), so that
    each code takes its own step. P at a measured temperature: a monotone piecewise-cubic interpolant
    through the band's measured points (v_k, f_k), k = 0..n-1. With h_k = v_k+1 - v_k, m_k = (f_k+1 -
    f_k)/h_k (every m_k > 0: a measured curve that does not rise strictly is refused), the gains
    d_k = P'(v_k) are, inside, the slopes s_k of the not-a-knot cubic spline through the points and, at
    the ends, the three-point rule, each limited by Hyman's filter:
        interior:  d_k = min(max(s_k, 0), 3 min(m_k-1, m_k))
        ends:      d_0 = min(max(((2 h_0 + h_1) m_0 - h_0 m_1)/(h_0 + h_1), 0), 3 m_0), likewise d_n-1
                   from the top two segments (the spline's own end slopes swing with the end points:
                   below zero on a curve flat at low vtune)
    (the spline's slope wherever it keeps the curve rising; PCHIP's harmonic-mean gains ran 5 to 6%
    below the VCO's gain measured on a 0.05 V grid where the slope peaks between knots, the spline's
    within 1%: notes/model-vco-monotone-curves.md),
    on v_k <= vtune <= v_k+1, with t = (vtune - v_k)/h_k, the cubic Hermite polynomial
        P = f_k (2t^3 - 3t^2 + 1) + h_k d_k (t^3 - 2t^2 + t) + f_k+1 (3t^2 - 2t^3) + h_k d_k+1 (t^3 - t^2)
    which passes through every point and, since 0 <= d_k <= 3 m_k and 0 <= d_k+1 <= 3 m_k, rises on
    every segment (Fritsch and Carlson's condition); the gain df/dvtune is P', continuous at the knots.
    Outside the measured range P goes on along its end tangent, P(v_0) + d_0 (vtune - v_0) and
    likewise above v_n-1. Between the measured temperatures T_i < T < T_i+1,
        P_band,T = (1 - a) P_band,T_i + a P_band,T_i+1,   a = (T - T_i)/(T_i+1 - T_i)
    (a convex combination of rising curves rises; beyond the end temperatures the same line goes on).
    A band that was not measured (the band search visits codes outside the output range) takes points
    predicted from 1/f^2, linear in the code, from its measured neighbours (or the two end bands) at
    each measured vtune and temperature, and the same interpolant through them. The curves are held as
    coefficients (temperatures, 32 bands, n + 1 segments, 4), segment s a cubic in vtune - v_s-1 (the
    first and last the end tangents), found in the numba core by a search over the knots. Over a piece
    of length h the phase advances  dphi = f(vbar) h  cycles, with vbar = (1/h) integral vtune dt from
    the filter's exact integral (the error, f''/2 * var(vtune) * h, is far below a femtosecond for the
    mV ripple of one cycle).

Divider and modulator
    fb rises when the VCO phase since the last fb edge reaches the period's ratio N (the time found by
    Newton's method on the exact phase integral). At each fb edge the period that starts takes the
    ratio register's value, the register takes NINT + dn, and the MASH 1-1-1 (bit-exact with the logic's
    mash111, see mash.py) clocks once: period (e_n -> e_n+1) = NINT + out[n - 2] after reset.

Time error of the output
    TE(t) = t - Phi(t) / f_ideal, f_ideal = (NINT + frac/2^W) f_ref, Phi the VCO's cycles since the
    start (a VCO edge at t = 0): the time interval error of tools/loopmeas.py (edge time minus the
    ideal clock's, aligned in phase alone), positive when the output is late. It is kept as a sum of
    dTE = h - dphi/f_ideal over the pieces, sampled at every reference and fb edge and at the end of
    every pump pulse.

pd = 1 stops the VCO and the pump (the bias cell is off); the filter holds its charge.
vtmon: hi = vtune > vthi and lo = vtune < vtlo, sampled at each reference edge.
"""
import math
import sys
from pathlib import Path

import numpy as np
from numba import njit

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_design as ld  # noqa: E402
import mash  # noqa: E402

N_BANDS = 32                   # coarse codes band[4:0]
MAX_PIECE_S = 250e-12          # longest piece of a pump pulse with one current value
LOCK_WINDOW_S = 200e-9         # tools/loopmeas.py's window (benches/loop.py's WINDOW)
LOCK_TIE_PS = 20.0             # the lock rows' limit on the time interval error


# ------------------------------------------------------------------------------------ parameters

def _array(value, name, ndim):
    try:
        a = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"params: {name} is not numeric") from None
    if a.ndim != ndim:
        raise ValueError(f"params: {name} has {a.ndim} dimensions, expected {ndim}")
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError(f"params: {name} is empty or not finite")
    return a


def _ascending(a, name):
    if a.size > 1 and np.any(np.diff(a) <= 0):
        raise ValueError(f"params: {name} is not strictly ascending")


def _get(d, key, where):
    if not isinstance(d, dict) or key not in d:
        raise ValueError(f"params: {where} has no {key!r}")
    return d[key]


def _positive(d, key, where):
    v = _get(d, key, where)
    if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise ValueError(f"params: {where}.{key} = {v!r} is not a positive number")
    return float(v)


class Vco:
    """Measured tuning curves: f(band, fine, vtune, temp) and its gain df/dvtune (the module docstring's
    VCO section)."""

    def __init__(self, p):
        self.temps = _array(_get(p, "temps_c", "vco"), "vco.temps_c", 1)
        self.bands = _array(_get(p, "bands", "vco"), "vco.bands", 1).astype(int)
        self.vt = _array(_get(p, "vtune_v", "vco"), "vco.vtune_v", 1)
        f = _array(_get(p, "f_hz", "vco"), "vco.f_hz", 3)
        _ascending(self.temps, "vco.temps_c")
        _ascending(self.bands.astype(float), "vco.bands")
        _ascending(self.vt, "vco.vtune_v")
        if f.shape != (self.temps.size, self.bands.size, self.vt.size):
            raise ValueError(f"params: vco.f_hz has shape {f.shape}, expected "
                             f"{(self.temps.size, self.bands.size, self.vt.size)} (temps, bands, vtune)")
        if self.vt.size < 3:
            raise ValueError("params: vco.vtune_v needs at least three points for a gain")
        if np.any(f <= 0):
            raise ValueError("params: vco.f_hz has a frequency that is not positive")
        for i, j in zip(*np.nonzero(np.any(np.diff(f, axis=2) <= 0, axis=2))):
            points = ", ".join(f"{v:g} V {x / 1e9:.6f} GHz" for v, x in zip(self.vt, f[i, j]))
            raise ValueError(f"params: vco.f_hz does not rise with vtune in band {self.bands[j]} at "
                             f"{self.temps[i]:g} C: {points}")
        fm = _get(p, "fine_mid", "vco")
        if not isinstance(fm, (int, np.integer)) or not 1 <= fm <= N_FINE - 2:
            raise ValueError(f"params: vco.fine_mid = {fm!r} is not a code 1..{N_FINE - 2}")
        self.fine_mid = int(fm)
        self.fine_off = fine_table(_get(p, "fine_hz", "vco"), self.fine_mid)
        # the unit at mid, as the fine bank's figure (the model itself takes each code's own offset)
        self.fine_unit = float(0.5 * (self.fine_off[self.fine_mid + 1] - self.fine_off[self.fine_mid - 1]))
        if self.bands[0] < 0 or self.bands[-1] > N_BANDS - 1:
            raise ValueError(f"params: vco.bands outside 0..{N_BANDS - 1}")
        self.f_meas = f
        # Every band 0..31: a measured band as measured; any other from 1/f^2, linear in the code
        # (a binary capacitor bank), between the nearest measured bands or on from the two end ones.
        self.measured = np.zeros(N_BANDS, bool)
        self.measured[self.bands] = True
        full = np.empty((self.temps.size, N_BANDS, self.vt.size))
        codes = np.arange(N_BANDS)
        for i in range(self.temps.size):
            for k in range(self.vt.size):
                y = 1 / f[i, :, k] ** 2
                if self.bands.size == 1:
                    yy = np.full(N_BANDS, y[0])
                else:
                    yy = np.interp(codes, self.bands, y)
                    lo_slope = (y[1] - y[0]) / (self.bands[1] - self.bands[0])
                    hi_slope = (y[-1] - y[-2]) / (self.bands[-1] - self.bands[-2])
                    yy = np.where(codes < self.bands[0], y[0] + lo_slope * (codes - self.bands[0]), yy)
                    yy = np.where(codes > self.bands[-1], y[-1] + hi_slope * (codes - self.bands[-1]), yy)
                full[i, :, k] = 1 / np.sqrt(np.maximum(yy, 1e-30))
                full[i, self.bands, k] = f[i, :, k]
        self.f_full = full
        self.vc = float(np.mean(self.vt))
        self.u_lo, self.u_hi = self.vt[0] - self.vc, self.vt[-1] - self.vc
        self.coef = curve_coefficients(self.vt, full)

    def band_index(self, band):
        """Index of a band code in the tables (every code 0..31: measured or predicted)."""
        if not (isinstance(band, (int, np.integer)) and 0 <= band < N_BANDS):
            raise ValueError(f"band {band!r} is not a code 0..{N_BANDS - 1}")
        if self.bands.size == 1 and not self.measured[band]:
            raise ValueError(f"band {band} is not measured and one measured band predicts no other")
        return int(band)

    def fine_offset(self, fine):
        """The fine code's offset from fine_mid (Hz), from the measured table."""
        if not (isinstance(fine, (int, np.integer)) and 0 <= fine < N_FINE):
            raise ValueError(f"fine code {fine!r} is not a code 0..{N_FINE - 1}")
        return float(self.fine_off[int(fine)])

    def f_max_measured(self):
        """Highest frequency of the measured table (every band, temperature and vtune, fine at mid)."""
        return float(self.f_meas.max())

    def coef_at(self, band, temp_c):
        """The piecewise cubic of a band at a temperature: (segments, 4) (see curve_coefficients)."""
        return _coef_at(self.coef, self.temps, self.band_index(band), float(temp_c))

    def freq(self, band, fine, vtune, temp_c):
        c = self.coef_at(band, temp_c)
        return curve_eval(c, self.vt, vtune) + self.fine_offset(fine)

    def gain(self, band, vtune, temp_c):
        """df/dvtune in Hz/V: the interpolant's derivative."""
        c = self.coef_at(band, temp_c)
        return float(_dfcurve(c, self.vt, float(vtune)))

    def curve(self, band, fine, temp_c, n=2001):
        """(vtune, f) on a grid of n points over the measured vtune range."""
        v = np.linspace(self.vt[0], self.vt[-1], n)
        return v, self.freq(band, fine, v, temp_c)

    def vtune_for(self, band, fine, f_target, temp_c):
        """vtune where the curve reaches f_target, within the measured vtune range, else None."""
        v, f = self.curve(band, fine, temp_c)
        if not f[0] <= f_target <= f[-1] or np.any(np.diff(f) <= 0):
            return None
        x = float(np.interp(f_target, f, v))
        for _ in range(3):                                   # Newton on the interpolant
            k = self.gain(band, x, temp_c)
            if not k > 0:
                break
            x -= (float(self.freq(band, fine, x, temp_c)) - f_target) / k
        return x


FINE_BITS = 5                  # the fine bank's bits fine[4:0] (xschem/cbank_fine.sch; model/blocks.py's FINE_BITS)
N_FINE = 1 << FINE_BITS       # fine codes 0..31


def fine_table(value, fine_mid):
    """The fine bank's table (params vco.fine_hz): N_FINE offsets (Hz) of each code from fine_mid's
    frequency, strictly monotonic in the code (either direction), zero at fine_mid."""
    a = _array(value, "vco.fine_hz", 1)
    if a.size != N_FINE:
        raise ValueError(f"params: vco.fine_hz has {a.size} values, expected one a fine code ({N_FINE})")
    d = np.diff(a)
    if not (np.all(d > 0) or np.all(d < 0)):
        bad = [k for k in range(1, N_FINE) if d[k - 1] * (a[-1] - a[0]) <= 0]
        raise ValueError("params: vco.fine_hz is not monotonic in the code: codes "
                         + ", ".join(f"{k - 1}->{k} ({a[k - 1] / 1e6:+.4f} -> {a[k] / 1e6:+.4f} MHz)" for k in bad))
    if a[fine_mid] != 0:
        raise ValueError(f"params: vco.fine_hz is {a[fine_mid]!r} Hz at fine_mid {fine_mid}: the table is the "
                         "codes' offsets from fine_mid")
    return a


def curve_gains(vt, y):
    """The gains at the knots (n, ...) of rising data y (n >= 3, ...) at vt: inside, the not-a-knot
    cubic spline's slopes; at the two ends, the three-point rule ((2 h_0 + h_1) m_0 - h_0 m_1)/(h_0 + h_1)
    (and likewise at the top); each limited by Hyman's filter to 0 <= d_k <= 3 min(m_k-1, m_k) inside,
    0 <= d_0 <= 3 m_0 and 0 <= d_n-1 <= 3 m_n-2 at the ends (m_k the chords), so that every Hermite
    segment rises."""
    from scipy.interpolate import CubicSpline
    shape = (-1,) + (1,) * (y.ndim - 1)
    h = np.diff(vt).reshape(shape)
    m = np.diff(y, axis=0) / h
    d = CubicSpline(vt, y, axis=0, bc_type="not-a-knot")(vt, 1)
    d[0] = ((2 * h[0] + h[1]) * m[0] - h[0] * m[1]) / (h[0] + h[1])
    d[-1] = ((2 * h[-1] + h[-2]) * m[-1] - h[-1] * m[-2]) / (h[-1] + h[-2])
    hi = np.empty_like(d)
    hi[0], hi[-1] = 3 * m[0], 3 * m[-1]
    hi[1:-1] = 3 * np.minimum(m[:-1], m[1:])
    return np.clip(d, 0.0, hi)


def curve_coefficients(vt, f):
    """The tuning curves f[..., k] at the knots vt[k] (ascending, n of them) as piecewise cubics, an
    array (..., n + 1, 4): segment s holds c0..c3 of f = c0 + c1 u + c2 u^2 + c3 u^3, u = vtune - a_s,
    a_0 = vt[0], a_s = vt[s - 1]. Segments 1..n-1 are the cubic Hermite interpolant between vt[s - 1]
    and vt[s] with the gains of curve_gains (a monotone interpolant); segment 0 (vtune < vt[0]) and
    segment n (vtune >= vt[n - 1]) its end tangents."""
    from scipy.interpolate import CubicHermiteSpline
    vt = np.asarray(vt, float)
    f = np.asarray(f, float)
    n = vt.size
    y = np.moveaxis(f, -1, 0)
    d = curve_gains(vt, y)                                 # (n, ...): the gain at each knot
    pc = CubicHermiteSpline(vt, y, d, axis=0)
    out = np.zeros(f.shape[:-1] + (n + 1, 4))
    out[..., 1:n, :] = np.moveaxis(pc.c[::-1], (0, 1), (-1, -2))
    out[..., 0, 0], out[..., 0, 1] = y[0], d[0]
    out[..., n, 0], out[..., n, 1] = y[-1], d[-1]
    return out


def curve_eval(c, knots, v):
    """A piecewise cubic of curve_coefficients (one curve, (n + 1, 4)) at v (array or number)."""
    v = np.asarray(v, float)
    k = np.searchsorted(knots, v, side="right")
    u = v - knots[np.maximum(k - 1, 0)]
    cc = c[k]
    out = cc[..., 0] + u * (cc[..., 1] + u * (cc[..., 2] + u * cc[..., 3]))
    return out if out.ndim else float(out)


class Pump:
    """Measured up and down currents against output voltage and code."""

    def __init__(self, p):
        self.codes = _array(_get(p, "icp_codes", "pump"), "pump.icp_codes", 1)
        self.vout = _array(_get(p, "vout_v", "pump"), "pump.vout_v", 1)
        self.i_up = _array(_get(p, "i_up_a", "pump"), "pump.i_up_a", 2)
        self.i_dn = _array(_get(p, "i_dn_a", "pump"), "pump.i_dn_a", 2)
        _ascending(self.codes, "pump.icp_codes")
        _ascending(self.vout, "pump.vout_v")
        for name, a in (("i_up_a", self.i_up), ("i_dn_a", self.i_dn)):
            if a.shape != (self.codes.size, self.vout.size):
                raise ValueError(f"params: pump.{name} has shape {a.shape}, expected {(self.codes.size, self.vout.size)}")
            if np.any(a < 0):
                raise ValueError(f"params: pump.{name} has a negative current (both are positive numbers)")
        self.overlap = _get(p, "overlap_s", "pump")
        if not isinstance(self.overlap, (int, float)) or not 0 <= self.overlap < 5e-9:
            raise ValueError(f"params: pump.overlap_s = {self.overlap!r} is not 0..5 ns")
        self.overlap = float(self.overlap)

        self.table = None
        if "charge_table" in p:
            self.table = ChargeTable(p["charge_table"], self)

    def tables(self, code):
        """(i_up, i_dn) against vout at a code, linear between measured codes."""
        if not self.codes[0] <= code <= self.codes[-1]:
            raise ValueError(f"icp code {code} is outside the measured codes {self.codes[0]:g}..{self.codes[-1]:g}")
        k = int(np.searchsorted(self.codes, code, side="right") - 1)
        k = min(k, self.codes.size - 2) if self.codes.size > 1 else 0
        if self.codes.size == 1:
            return self.i_up[0].copy(), self.i_dn[0].copy()
        a = (code - self.codes[k]) / (self.codes[k + 1] - self.codes[k])
        return ((1 - a) * self.i_up[k] + a * self.i_up[k + 1], (1 - a) * self.i_dn[k] + a * self.i_dn[k + 1])

    def currents(self, code, v):
        up, dn = self.tables(code)
        return float(np.interp(v, self.vout, up)), float(np.interp(v, self.vout, dn))

    def q_model(self, code, dt, v):
        """The model's own net charge a cycle (C) for a pair of edges at pin offset DT (s, ref minus fb)
        with the pump output held at V (each a scalar or an array): i_up (overlap + max(-dt, 0)) - i_dn
        (overlap + max(dt, 0)), the currents at (CODE, V)."""
        up, dn = self.tables(code)
        v = np.asarray(v, float)
        iu, idn = np.interp(v, self.vout, up), np.interp(v, self.vout, dn)
        dt = np.asarray(dt, float)
        return iu * (self.overlap + np.maximum(-dt, 0.0)) - idn * (self.overlap + np.maximum(dt, 0.0))


TABLE_KEYS = ("icp_codes", "vout_v", "offset_s", "charge_c")


def _points(dt, q):
    return "; ".join(f"{x * 1e12:+.3f} ps {y * 1e15:+.4f} fC" for x, y in zip(dt, q))


class ChargeTable:
    """The detector-and-pump transfer measured on the transistors (params["pump"]["charge_table"],
    model/blocks.py's item 2b): at each code of icp_codes, net charge per reference cycle charge_c (C)
    against the pin offset offset_s (s, ref rising minus fb rising), the pump output at vout_v (V, the
    level of each point's measured cycles: the filter's input, started at mid-rail, moves with each
    point's own charge). Every row: at least three points, finite, offsets rising and spanning zero,
    the charge falling strictly with the offset, voltages inside the pump's measured output range;
    anything else raises ValueError with the points printed.

    r_k = Q_k - Q_model(dt_k, v_k) at each point (Pump.q_model at the row's code and the point's
    voltage), so that r holds what the pump's DC currents and the overlap do not; grid is every row's
    offsets (sorted, repeats once). residual(code) gives r on the grid: a row's own code as measured
    (linear between its points, its end values beyond its ends), a code between two rows linear in the
    code, a code below or above every row the nearest row's r scaled by the mean pump current
    (i_up + i_dn)/2 at that row's v0, the voltage of its point nearest zero offset."""

    def __init__(self, t, pump):
        if not isinstance(t, dict) or sorted(t) != sorted(TABLE_KEYS):
            got = sorted(t) if isinstance(t, dict) else t
            raise ValueError(f"params: pump.charge_table must hold exactly {', '.join(TABLE_KEYS)}, got {got!r}")
        codes = _array(t["icp_codes"], "pump.charge_table.icp_codes", 1)
        _ascending(codes, "pump.charge_table.icp_codes")
        if not (codes[0] >= pump.codes[0] and codes[-1] <= pump.codes[-1]):
            raise ValueError(f"params: pump.charge_table codes {codes.tolist()} outside the measured codes")
        rows_dt, rows_q, rows_v = t["offset_s"], t["charge_c"], t["vout_v"]
        if not all(isinstance(rows, list) and len(rows) == codes.size for rows in (rows_dt, rows_q, rows_v)):
            raise ValueError("params: pump.charge_table needs one row of offset_s, charge_c and vout_v a code")
        self.codes, self.v, self.dt, self.q, self.r, self.v0 = codes, [], [], [], [], []
        for code, rdt, rq, rv in zip(codes, rows_dt, rows_q, rows_v):
            try:
                dt = np.asarray(rdt, float)
                q = np.asarray(rq, float)
                v = np.asarray(rv, float)
            except (TypeError, ValueError):
                raise ValueError(f"params: pump.charge_table row at icp {code:g} is not numeric: {rdt!r} {rq!r}") from None
            where = f"params: pump.charge_table at icp {code:g}"
            if dt.ndim != 1 or dt.shape != q.shape or dt.shape != v.shape or dt.size < 3:
                raise ValueError(f"{where}: need three rows of one length, at least 3: {rdt!r} {rq!r} {rv!r}")
            if not (np.all(np.isfinite(dt)) and np.all(np.isfinite(q)) and np.all(np.isfinite(v))):
                raise ValueError(f"{where}: a value is not finite: {_points(dt, q)}; {v.tolist()} V")
            if np.any(np.diff(dt) <= 0) or not dt[0] <= 0 <= dt[-1]:
                raise ValueError(f"{where}: the offsets do not rise through zero: {_points(dt, q)}")
            if np.any(np.diff(q) >= 0):
                raise ValueError(f"{where}: the charge does not fall strictly with the offset: {_points(dt, q)}")
            if np.any(v < pump.vout[0]) or np.any(v > pump.vout[-1]):
                raise ValueError(f"{where}: an output voltage outside the measured {pump.vout[0]:g}..{pump.vout[-1]:g} V: "
                                 f"{v.tolist()}")
            self.dt.append(dt)
            self.q.append(q)
            self.v.append(v)
            self.v0.append(float(v[np.argmin(np.abs(dt))]))
            self.r.append(q - pump.q_model(float(code), dt, v))
        self.pump = pump
        self.grid = np.unique(np.concatenate(self.dt))

    def residual(self, code):
        """r (C) on self.grid at pump CODE (see the class docstring)."""
        rows = [np.interp(self.grid, dt, r) for dt, r in zip(self.dt, self.r)]
        c = self.codes
        if code <= c[0] or code >= c[-1]:
            k = 0 if code <= c[0] else c.size - 1
            if code == c[k]:
                return rows[k]
            v = self.v0[k]
            scale = sum(self.pump.currents(code, v)) / sum(self.pump.currents(float(c[k]), v))
            return rows[k] * scale
        k = int(np.searchsorted(c, code, side="right") - 1)
        if code == c[k]:
            return rows[k]
        a = (code - c[k]) / (c[k + 1] - c[k])
        return (1 - a) * rows[k] + a * rows[k + 1]

    def charge(self, code, dt, v=None):
        """The charge a cycle (C) that the model's detector and pump deliver at CODE for pin offset DT
        (scalar or array) with the pump output held at V (default: the nearest row's v0): Q_model + r."""
        if v is None:
            v = self.v0[int(np.argmin(np.abs(self.codes - code)))]
        return self.pump.q_model(code, dt, v) + np.interp(dt, self.grid, self.residual(code))


class Filter:
    """The lpf network in modal form (see the module docstring)."""

    def __init__(self, p):
        self.r1 = _positive(p, "r1_ohm", "filter")
        self.c1 = _positive(p, "c1_f", "filter")
        self.c2 = _positive(p, "c2_f", "filter")
        self.r3 = _positive(p, "r3_ohm", "filter")
        self.c3 = _positive(p, "c3_f", "filter")
        g1, g3 = 1 / self.r1, 1 / self.r3
        lap = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
        c = np.array([self.c1, self.c2, self.c3])
        s = -lap / np.sqrt(np.outer(c, c))
        lam, u = np.linalg.eigh(s)
        k0 = int(np.argmin(np.abs(lam)))
        lam[k0] = 0.0                                    # the network has no DC path to ground
        self.lam = lam
        self.V = u / np.sqrt(c)[:, None]
        self.Vinv = u.T * np.sqrt(c)[None, :]
        self.b = self.Vinv @ np.array([1 / self.c1, 0.0, 0.0])
        self.A = -lap / c[:, None]
        self.tau2, self.tau3 = self.r1 * self.c2, self.r3 * self.c3

    def values(self):
        return (self.r1, self.c1, self.c2, self.r3, self.c3)

    def preset_modes(self, r_p):
        """The network with v1 tied to vmid through R_P (the module docstring's preset) in modal form,
        one array (7, 3): row 0 the three roots lam_p (1/s, all negative), rows 1..3 V_p, rows 4..6
        V_p^-1 (y = x - vmid = V_p z)."""
        r_p = float(r_p)
        if not (math.isfinite(r_p) and r_p > 0):
            raise ValueError(f"preset path resistance {r_p!r} is not positive")
        g1, g3, gp = 1 / self.r1, 1 / self.r3, 1 / r_p
        lap = np.array([[g1 + g3 + gp, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
        c = np.array([self.c1, self.c2, self.c3])
        lam, u = np.linalg.eigh(-lap / np.sqrt(np.outer(c, c)))
        if not np.all(lam < 0):
            raise ValueError(f"the preset network has a root that is not negative: {lam}")
        out = np.empty((7, 3))
        out[0] = lam
        out[1:4] = u / np.sqrt(c)[:, None]
        out[4:7] = u.T * np.sqrt(c)[None, :]
        return out

    def preset_tau(self, r_p):
        """The preset's time constant (s): -1 / the slowest root of preset_modes(R_P)."""
        return float(-1.0 / np.max(self.preset_modes(r_p)[0]))

    def propagate(self, x, i, h):
        """(x(h), integral of vtune over h) for node voltages x and a constant pump current i."""
        xo = np.empty(3)
        iv = _propagate(np.asarray(x, float), float(i), float(h), self.lam, self.V, self.Vinv, self.b, xo)
        return xo, iv


LOAD_KEYS = ("vtune_v", "band", "c_vco_f", "c_vtune_f", "c_in_f")
C_LOAD_MAX = 100e-12           # F: a node load at or beyond this is not a capacitance in farads


class Loads:
    """The filter's node loads in the loop (params["loads"], model/blocks.py's item 6), each a capacitance
    to ground at every vtune_v: c_vco_f the oscillating VCO's mean load on vtune (measured on one band),
    c_vtune_f the window monitor's input and vtune's wire, c_in_f the idle pump's output and its wire on
    the filter's input. at(vtune) interpolates them linearly in vtune; beyond the measured range the
    end values hold."""

    def __init__(self, p):
        if not isinstance(p, dict) or sorted(p) != sorted(LOAD_KEYS):
            raise ValueError(f"params: loads must hold exactly {', '.join(LOAD_KEYS)}")
        self.vtune = _array(p["vtune_v"], "loads.vtune_v", 1)
        _ascending(self.vtune, "loads.vtune_v")
        if self.vtune.size < 2:
            raise ValueError("params: loads.vtune_v needs two points at least")
        band = p["band"]
        if not isinstance(band, (int, np.integer)) or isinstance(band, bool) or not 0 <= band < N_BANDS:
            raise ValueError(f"params: loads.band = {band!r} is not a band code")
        self.band = int(band)
        for key in ("c_vco_f", "c_vtune_f", "c_in_f"):
            c = _array(p[key], f"loads.{key}", 1)
            if c.size != self.vtune.size or np.any(c <= 0) or np.any(c >= C_LOAD_MAX):
                raise ValueError(f"params: loads.{key} needs one capacitance (F, positive, under "
                                 f"{C_LOAD_MAX:g}) at each of the {self.vtune.size} vtune_v")
            setattr(self, key[:-2], c)

    def at(self, vtune):
        """(c_in, c_vtune) at VTUNE: the pump node's load, and vtune's (the VCO's, the monitor's, the wire's)."""
        v = float(vtune)
        if not math.isfinite(v):
            raise ValueError(f"loads at vtune = {vtune!r}")
        return (float(np.interp(v, self.vtune, self.c_in)),
                float(np.interp(v, self.vtune, self.c_vco) + np.interp(v, self.vtune, self.c_vtune)))


PRESET_KEYS = ("r_vmid_ohm", "r_switch_ohm")
R_PRESET_MAX = 1e6             # ohm: a path at or beyond this is not a measured on-resistance


class Preset:
    """The preset's path (params["preset"], model/blocks.py's item 4b): vmid's source resistance and the
    pump's preset switch, each a resistance in ohm; r_ohm their sum."""

    def __init__(self, p):
        if not isinstance(p, dict) or sorted(p) != sorted(PRESET_KEYS):
            got = sorted(p) if isinstance(p, dict) else p
            raise ValueError(f"params: preset must hold exactly {', '.join(PRESET_KEYS)}, got {got!r}")
        for key in PRESET_KEYS:
            v = p[key]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not (math.isfinite(v) and 0 < v < R_PRESET_MAX):
                raise ValueError(f"params: preset.{key} = {v!r} is not a resistance (ohm, 0 < r < {R_PRESET_MAX:g})")
        self.r_vmid = float(p["r_vmid_ohm"])
        self.r_switch = float(p["r_switch_ohm"])
        self.r_ohm = self.r_vmid + self.r_switch


class Params:
    """A checked params dict (the interface's layout), with its blocks built."""

    def __init__(self, params):
        if not isinstance(params, dict):
            raise ValueError("params is not a dict")
        self.raw = params
        self.fref = _positive(params, "fref_hz", "params")
        self.temp_c = _get(params, "temp_c", "params")
        if not isinstance(self.temp_c, (int, float)) or not -60 <= self.temp_c <= 150:
            raise ValueError(f"params: temp_c = {self.temp_c!r} is not a temperature")
        self.vco = Vco(_get(params, "vco", "params"))
        self.pump = Pump(_get(params, "pump", "params"))
        self.filter = Filter(_get(params, "filter", "params"))          # the lpf cell alone
        self.loads = Loads(_get(params, "loads", "params"))
        bias = _get(params, "bias", "params")
        self.vmid = _positive(bias, "vmid_v", "bias")
        self.vthi = _positive(bias, "vthi_v", "bias")
        self.vtlo = _positive(bias, "vtlo_v", "bias")
        if not self.vtlo < self.vmid < self.vthi:
            raise ValueError(f"params: bias window vtlo {self.vtlo} < vmid {self.vmid} < vthi {self.vthi} does not hold")
        # the preset's path: needed only where a run holds the preset (LoopModel.set_codes)
        self.preset = Preset(params["preset"]) if "preset" in params else None
        # the divider's speed is the model bench's (div_headroom_pct); the loop bench measures no divider
        self.div_fmax = _positive(params["div"], "fmax_hz", "div") if "div" in params else None

    def loaded_values(self, vtune):
        """(R1, C1, C2, R3, C3) of the filter as the loop loads it at VTUNE (loop_design.with_loads)."""
        return ld.with_loads(self.filter.values(), *self.loads.at(vtune))

    def filter_at(self, vtune):
        """The filter as the loop loads it at VTUNE, in modal form."""
        return Filter(dict(zip(("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"), self.loaded_values(vtune))))

    def load_vtune(self, vtune0):
        """The vtune at which a run from filter node voltages with vtune VTUNE0 takes its node loads (held
        for the whole run): VTUNE0 inside the drift window vtlo..vthi, else vmid (a cold start from 0 V,
        which the preset brings to vmid before the band search and which locks inside the window)."""
        return float(vtune0) if self.vtlo <= vtune0 <= self.vthi else self.vmid


def as_params(params):
    return params if isinstance(params, Params) else Params(params)


# ----------------------------------------------------------------------------- numba primitives

@njit(cache=True)
def _segment(knots, v):
    """The curve's segment at v: the number of knots at or below v (0 below the first)."""
    n = knots.size
    k = 0
    while k < n and v >= knots[k]:
        k += 1
    return k


@njit(cache=True)
def _fcurve(c, knots, v):
    """f at vtune v of a piecewise cubic (curve_coefficients' layout, one curve)."""
    k = _segment(knots, v)
    u = v - knots[k - 1 if k > 0 else 0]
    return c[k, 0] + u * (c[k, 1] + u * (c[k, 2] + u * c[k, 3]))


@njit(cache=True)
def _dfcurve(c, knots, v):
    """df/dvtune at v of the same."""
    k = _segment(knots, v)
    u = v - knots[k - 1 if k > 0 else 0]
    return c[k, 1] + u * (2 * c[k, 2] + u * 3 * c[k, 3])


@njit(cache=True)
def _coef_into(coef, temps, jb, temp, out):
    """The curve of band jb at temp into out (segments, 4): linear in temperature between (and beyond)
    the measured temperatures (every temperature's curve has the same knots)."""
    n = temps.size
    nseg = coef.shape[2]
    if n == 1:
        for s in range(nseg):
            for q in range(4):
                out[s, q] = coef[0, jb, s, q]
        return out
    k = 0
    while k < n - 2 and temp > temps[k + 1]:
        k += 1
    a = (temp - temps[k]) / (temps[k + 1] - temps[k])
    for s in range(nseg):
        for q in range(4):
            out[s, q] = (1 - a) * coef[k, jb, s, q] + a * coef[k + 1, jb, s, q]
    return out


@njit(cache=True)
def _coef_at(coef, temps, jb, temp):
    return _coef_into(coef, temps, jb, temp, np.empty((coef.shape[2], 4)))


@njit(cache=True)
def _phis(lam, h):
    """phi1 = (e^(lam h) - 1)/lam and phi2 = (phi1 - h)/lam, with their limits at small lam h."""
    lh = lam * h
    if abs(lh) < 1e-4:
        p1 = h * (1 + lh / 2 + lh * lh / 6)
        p2 = h * h * (0.5 + lh / 6 + lh * lh / 24)
    else:
        p1 = math.expm1(lh) / lam
        p2 = (p1 - h) / lam
    return math.exp(lh), p1, p2


@njit(cache=True)
def _propagate(x, i, h, lam, V, Vinv, b, xo):
    """x(h) into xo; returns the integral of vtune (x[2]) over h."""
    x0 = x[0]
    x1 = x[1]
    x2 = x[2]
    iv = 0.0
    y0 = 0.0
    y1 = 0.0
    y2 = 0.0
    for k in range(3):
        z = Vinv[k, 0] * x0 + Vinv[k, 1] * x1 + Vinv[k, 2] * x2
        e, p1, p2 = _phis(lam[k], h)
        zn = e * z + p1 * b[k] * i
        y0 += V[0, k] * zn
        y1 += V[1, k] * zn
        y2 += V[2, k] * zn
        iv += V[2, k] * (p1 * z + p2 * b[k] * i)
    xo[0] = y0
    xo[1] = y1
    xo[2] = y2
    return iv


@njit(cache=True)
def _propagate_preset(x, h, vmid, pre, xo):
    """The preset: v1 tied to vmid through the path's resistance (pre: Filter.preset_modes), the pump
    off; x(h) into xo. Returns the integral of vtune over h."""
    y0 = x[0] - vmid
    y1 = x[1] - vmid
    y2 = x[2] - vmid
    o0 = 0.0
    o1 = 0.0
    o2 = 0.0
    iv = 0.0
    for k in range(3):
        z = pre[4 + k, 0] * y0 + pre[4 + k, 1] * y1 + pre[4 + k, 2] * y2
        e, p1, p2 = _phis(pre[0, k], h)
        zn = e * z
        o0 += pre[1, k] * zn
        o1 += pre[2, k] * zn
        o2 += pre[3, k] * zn
        iv += pre[3, k] * p1 * z
    xo[0] = vmid + o0
    xo[1] = vmid + o1
    xo[2] = vmid + o2
    return vmid * h + iv


@njit(cache=True)
def _interp(xg, yg, x):
    n = xg.size
    if x <= xg[0]:
        return yg[0]
    if x >= xg[n - 1]:
        return yg[n - 1]
    k = np.searchsorted(xg, x) - 1
    a = (x - xg[k]) / (xg[k + 1] - xg[k])
    return (1 - a) * yg[k] + a * yg[k + 1]


# ------------------------------------------------------------------------------ the numba core
# State vectors (kept between calls, so a run can stop after any reference period and go on):
# float sf: T, PHI, TE, X0, X1, X2, TNEXT, TRESET, TEMP, TFIRST, PE, TLASTREF, PEREF (the reference edge
# of the detector's last completed pair, whose error fb - ref is PE)
SF_T, SF_PHI, SF_TE, SF_X0, SF_X1, SF_X2, SF_TNEXT, SF_TRESET, SF_TEMP, SF_TFIRST, SF_PE, SF_TLASTREF, SF_PEREF = range(13)
N_SF = 13
# int si: UP DN NCUR RATIO DNREG R1 R2 R3 C1A C1B C2A C2B C3A C3B NINT FRAC W JBAND FINE PRESET PD NREF NFB FIRST
(SI_UP, SI_DN, SI_NCUR, SI_RATIO, SI_DNREG, SI_R1, SI_R2, SI_R3, SI_C1A, SI_C1B, SI_C2A, SI_C2B, SI_C3A, SI_C3B,
 SI_NINT, SI_FRAC, SI_W, SI_JBAND, SI_FINE, SI_PRESET, SI_PD, SI_NREF, SI_NFB, SI_FIRST) = range(24)
N_SI = 24
# cfg: TREF FIDEAL OVERLAP VMID VTHI VTLO TAU2 TAU3 VC ULO UHI FINEUNIT FINEMID MAXPIECE TEMPRATE (VC, ULO, UHI
# and FINEUNIT describe the curves, the middle and ends of the measured vtune range and the fine unit at
# mid; the core reads the curves from their knots and coefficients and each fine code's own offset)
(CF_TREF, CF_FIDEAL, CF_OVERLAP, CF_VMID, CF_VTHI, CF_VTLO, CF_TAU2, CF_TAU3, CF_VC, CF_ULO, CF_UHI, CF_FINEUNIT,
 CF_FINEMID, CF_MAXPIECE, CF_TEMPRATE) = range(15)
N_CF = 15


@njit(cache=True)
def _fb_edge(sf, si):
    """Divider and modulator at an fb edge, and the detector's DN flop."""
    t = sf[SF_T]
    # the period that starts now takes the ratio register; the register takes NINT + dn; the MASH clocks
    si[SI_NCUR] = si[SI_RATIO]
    si[SI_RATIO] = si[SI_NINT] + si[SI_DNREG]
    w = si[SI_W]
    m = (1 << w) - 1
    s1 = si[SI_FRAC] + si[SI_R1]
    s2 = si[SI_R1] + si[SI_R2]
    s3 = si[SI_R2] + si[SI_R3]
    c1 = s1 >> w
    c2 = s2 >> w
    c3 = s3 >> w
    si[SI_DNREG] = si[SI_C1B] + (si[SI_C2A] - si[SI_C2B]) + (c3 - 2 * si[SI_C3A] + si[SI_C3B])
    si[SI_R1] = s1 & m
    si[SI_R2] = s2 & m
    si[SI_R3] = s3 & m
    si[SI_C1B] = si[SI_C1A]
    si[SI_C1A] = c1
    si[SI_C2B] = si[SI_C2A]
    si[SI_C2A] = c2
    si[SI_C3B] = si[SI_C3A]
    si[SI_C3A] = c3
    si[SI_NFB] += 1
    # detector: DN
    if si[SI_DN] == 0 and not (si[SI_UP] == 1 and sf[SF_TRESET] < 1e300):
        si[SI_DN] = 1
        if si[SI_UP] == 1:
            sf[SF_PE] = t - sf[SF_TFIRST]            # fb lags ref: positive
            sf[SF_PEREF] = sf[SF_TFIRST]
            si[SI_FIRST] = 0
        else:
            sf[SF_TFIRST] = t
            si[SI_FIRST] = 2


@njit(cache=True)
def _ref_edge(sf, si, cfg):
    t = sf[SF_T]
    si[SI_NREF] += 1
    sf[SF_TLASTREF] = t
    if si[SI_UP] == 0 and not (si[SI_DN] == 1 and sf[SF_TRESET] < 1e300):
        si[SI_UP] = 1
        if si[SI_DN] == 1:
            sf[SF_PE] = sf[SF_TFIRST] - t            # fb led ref: negative
            sf[SF_PEREF] = t
            si[SI_FIRST] = 0
        else:
            sf[SF_TFIRST] = t
            si[SI_FIRST] = 1
    sf[SF_TNEXT] = t + cfg[CF_TREF]


@njit(cache=True)
def _period(sf, si, cfg, lam, V, Vinv, b, pre, coef, temps, vgrid, iup, idn, x, xo, c, fb_times, nrec, ext, knots, fine_tab,
            qdt, qr, pxs):
    """One reference period, up to and including the next reference edge (see the module docstring).
    pre: the preset network's modes (Filter.preset_modes), used while si[SI_PRESET] is 1.
    x, xo, c: scratch arrays (3, 3, (segments, 4)). ext[0], ext[1] <- TE's extremes over the period's
    edges. knots: the curves' vtune knots (Vco.vt); fine_tab: each fine code's offset (Vco.fine_off).
    qdt, qr: the charge table's residual r (C) against the pin offset at the pump code in force
    (ChargeTable.residual; qdt empty: no table); pxs: the pump's hold after a reset, [end time (1e301:
    none), +1 up or -1 down], kept between calls.
    Returns the number of fb edge times now in fb_times (recorded while room is left)."""
    tref = cfg[CF_TREF]
    fideal = cfg[CF_FIDEAL]
    ov = cfg[CF_OVERLAP]
    fine_off = fine_tab[si[SI_FINE]]
    maxpiece = cfg[CF_MAXPIECE]
    _coef_into(coef, temps, si[SI_JBAND], sf[SF_TEMP], c)
    temin = sf[SF_TE]
    temax = sf[SF_TE]
    while True:
        x[0] = sf[SF_X0]
        x[1] = sf[SF_X1]
        x[2] = sf[SF_X2]
        t = sf[SF_T]
        tnext = sf[SF_TNEXT]
        tend = tnext
        is_reset = False
        if sf[SF_TRESET] <= tend:
            tend = sf[SF_TRESET]
            is_reset = True
        up = si[SI_UP]
        dn = si[SI_DN]
        is_hold_end = False
        if pxs[0] < 1e300:                       # the pump's hold after the last reset
            if pxs[1] > 0:
                up = 1
            else:
                dn = 1
            if pxs[0] <= tend:
                tend = pxs[0]
                is_reset = False
                is_hold_end = True
        i = 0.0
        if si[SI_PD] == 0 and (up == 1 or dn == 1):
            if up == 1:
                i += _interp(vgrid, iup, x[0])
            if dn == 1:
                i -= _interp(vgrid, idn, x[0])
            if up != dn and t + maxpiece < tend:
                tend = t + maxpiece
                is_reset = False
                is_hold_end = False
        h = tend - t
        if h < 0:
            h = 0.0
        preset = si[SI_PRESET] == 1
        if preset:
            iv = _propagate_preset(x, h, cfg[CF_VMID], pre, xo)
        else:
            iv = _propagate(x, i, h, lam, V, Vinv, b, xo)
        if si[SI_PD] == 1:
            dphi = 0.0
        elif h > 0:
            dphi = (_fcurve(c, knots, iv / h) + fine_off) * h
        else:
            dphi = 0.0
        target = si[SI_NCUR] - sf[SF_PHI]
        if dphi >= target and si[SI_PD] == 0:
            # an fb edge inside the piece: Newton on the exact phase integral
            f0 = _fcurve(c, knots, x[2]) + fine_off
            hh = target / f0
            if hh > h:
                hh = h
            if hh < 0:
                hh = 0.0
            for it in range(8):
                if preset:
                    ivh = _propagate_preset(x, hh, cfg[CF_VMID], pre, xo)
                else:
                    ivh = _propagate(x, i, hh, lam, V, Vinv, b, xo)
                if hh > 0:
                    g = (_fcurve(c, knots, ivh / hh) + fine_off) * hh - target
                else:
                    g = -target
                fp = _fcurve(c, knots, xo[2]) + fine_off
                step = g / fp
                hh -= step
                if hh < 0:
                    hh = 0.0
                if hh > h:
                    hh = h
                if abs(step) < 1e-17:
                    break
            if preset:
                _propagate_preset(x, hh, cfg[CF_VMID], pre, xo)
            else:
                _propagate(x, i, hh, lam, V, Vinv, b, xo)
            sf[SF_T] = t + hh
            sf[SF_X0] = xo[0]
            sf[SF_X1] = xo[1]
            sf[SF_X2] = xo[2]
            sf[SF_TE] += hh - target / fideal
            sf[SF_PHI] = 0.0
            if nrec < fb_times.size:
                fb_times[nrec] = sf[SF_T]
                nrec += 1
            te = sf[SF_TE]
            if te < temin:
                temin = te
            if te > temax:
                temax = te
            _fb_edge(sf, si)
            if si[SI_UP] == 1 and si[SI_DN] == 1 and sf[SF_TRESET] > 1e300:
                sf[SF_TRESET] = sf[SF_T] + ov
            continue
        sf[SF_T] = tend
        sf[SF_X0] = xo[0]
        sf[SF_X1] = xo[1]
        sf[SF_X2] = xo[2]
        sf[SF_PHI] += dphi
        sf[SF_TE] += h - dphi / fideal
        if is_reset:
            si[SI_UP] = 0
            si[SI_DN] = 0
            sf[SF_TRESET] = 1e301
            te = sf[SF_TE]                      # TE at the end of the pulse, where the ripple turns
            if te < temin:
                temin = te
            if te > temax:
                temax = te
            if qdt.size > 0 and si[SI_PD] == 0 and not math.isnan(sf[SF_PE]):
                # the charge table: the flop whose current adds r(dt) holds the pump on for r / i more
                r = _interp(qdt, qr, -sf[SF_PE])
                if r > 0:
                    ia = _interp(vgrid, iup, xo[0])
                    if ia > 0:
                        pxs[0] = tend + r / ia
                        pxs[1] = 1.0
                elif r < 0:
                    ia = _interp(vgrid, idn, xo[0])
                    if ia > 0:
                        pxs[0] = tend - r / ia
                        pxs[1] = -1.0
            continue
        if is_hold_end:
            pxs[0] = 1e301
            pxs[1] = 0.0
            te = sf[SF_TE]                      # TE at the end of the hold, where the ripple turns
            if te < temin:
                temin = te
            if te > temax:
                temax = te
            continue
        if tend >= tnext:
            sf[SF_T] = tnext
            _ref_edge(sf, si, cfg)
            if si[SI_UP] == 1 and si[SI_DN] == 1 and sf[SF_TRESET] > 1e300:
                sf[SF_TRESET] = sf[SF_T] + ov
            te = sf[SF_TE]
            if te < temin:
                temin = te
            if te > temax:
                temax = te
            break
    ext[0] = temin
    ext[1] = temax
    sf[SF_TEMP] += cfg[CF_TEMPRATE] * tref
    return nrec


@njit(cache=True)
def _advance(sf, si, cfg, lam, V, Vinv, b, pre, coef, temps, vgrid, iup, idn, ncyc,
             o_fbn, o_hi, o_lo, o_vt, o_te, o_temin, o_temax, o_pe, o_peref, o_t, fb_times, n_fb_rec, knots, fine_tab,
             qdt, qr, pxs):
    """Advance ncyc reference periods: each ends with (and includes) a reference edge.
    Per period: fb edges counted, hi/lo and vtune and TE at the reference edge, TE's extremes over the
    period's edges, the detector's last completed pair (its error and its reference edge's time; a pair
    whose fb edge lags completes in a later period). fb edge times go to fb_times while room is left.
    qdt, qr, pxs: the charge table at the code in force and the pump's hold (see _period).
    Returns the number of fb times recorded."""
    x = np.empty(3)
    xo = np.empty(3)
    c = np.empty((coef.shape[2], 4))
    ext = np.empty(2)
    nrec = n_fb_rec
    for k in range(ncyc):
        nfb0 = si[SI_NFB]
        nrec = _period(sf, si, cfg, lam, V, Vinv, b, pre, coef, temps, vgrid, iup, idn, x, xo, c, fb_times, nrec, ext, knots,
                       fine_tab, qdt, qr, pxs)
        vt = sf[SF_X2]
        o_fbn[k] = si[SI_NFB] - nfb0
        o_hi[k] = 1 if vt > cfg[CF_VTHI] else 0
        o_lo[k] = 1 if vt < cfg[CF_VTLO] else 0
        o_vt[k] = vt
        o_te[k] = sf[SF_TE]
        o_temin[k] = ext[0]
        o_temax[k] = ext[1]
        o_pe[k] = sf[SF_PE]
        o_peref[k] = sf[SF_PEREF]
        o_t[k] = sf[SF_T]
    return nrec


# ----------------------------------------------------------------------------- the stepping API

class LoopModel:
    """The loop at one corner, stepped one reference period at a time or run fast for many.

        m = LoopModel(params, nint=24, frac=314573, w=20)
        m.set_codes(band, fine, icp, preset, pd); m.set_temp(temp_c)
        r = m.step()     # ref_time_s, fb_times_s, phase_error_s, vtune_v, hi, lo (and te_s)
        out = m.run(ncyc, temp_rate_c_per_s=0.0, record_fb=0)   # numpy arrays, one entry a period

    Start: t = 0 is a rising VCO edge and the first fb edge after the modulator's reset (phase 0, ratio
    register at NINT); the filter's three nodes at vtune0 (default vmid; or three voltages: the pump
    node, C2's node and vtune); the first reference edge at
    first_ref_s (default half a period). A negative first_ref_s (at most half a period before) puts
    that edge before t = 0: the detector's UP flop is then set at first_ref_s, the fb edge at t = 0
    completes the pair (fb lags by -first_ref_s) and resets it overlap_s later, and the pump's up
    current over first_ref_s..0 (the codes in force at the first run) charges the filter before
    the first period runs; the next reference edge is at first_ref_s + 1/f_ref. phase_error_s is the detector's last completed pair, fb edge
    minus reference edge (negative when fb leads), and phase_error_ref_s that pair's reference edge: a
    pair whose fb edge lags completes in the next period, so it is reported one step late.
    """

    def __init__(self, params, nint=24, frac=314573, w=20, vtune0=None, first_ref_s=None, temp_c=None):
        self.p = as_params(params)
        mash.Mash111(frac, w)                                    # validates frac and w
        if not isinstance(nint, (int, np.integer)) or not 16 <= nint <= 31:
            raise ValueError(f"nint = {nint!r} is not a divider integer 16..31")
        p = self.p
        self.nint, self.frac, self.w = int(nint), int(frac), int(w)
        self.n_ratio = nint + frac / 2 ** w
        self.f_ideal = self.n_ratio * p.fref
        tref = 1 / p.fref
        self.cfg = np.zeros(N_CF)
        self.cfg[[CF_TREF, CF_FIDEAL, CF_OVERLAP, CF_VMID, CF_VTHI, CF_VTLO]] = (
            tref, self.f_ideal, p.pump.overlap, p.vmid, p.vthi, p.vtlo)
        self.cfg[[CF_VC, CF_ULO, CF_UHI, CF_FINEUNIT, CF_FINEMID, CF_MAXPIECE]] = (
            p.vco.vc, p.vco.u_lo, p.vco.u_hi, p.vco.fine_unit, p.vco.fine_mid, MAX_PIECE_S)
        if vtune0 is None:
            v0 = [p.vmid] * 3
        elif np.ndim(vtune0) == 0:
            v0 = [float(vtune0)] * 3
        else:
            v0 = [float(v) for v in vtune0]
        if len(v0) != 3 or not all(math.isfinite(v) for v in v0):
            raise ValueError(f"vtune0 = {vtune0!r}: one voltage for the filter's three nodes, or three (pump node, C2, vtune)")
        self._load_filter(v0[2])
        self.sf = np.zeros(N_SF)
        self.sf[[SF_X0, SF_X1, SF_X2]] = v0
        first = 0.5 * tref if first_ref_s is None else float(first_ref_s)
        if not (math.isfinite(first) and -0.5 * tref < first):
            raise ValueError("first_ref_s must be more than half a reference period before the first fb edge")
        self.sf[SF_TNEXT] = first if first >= 0 else first + tref
        self.sf[SF_TRESET] = 1e301
        self.sf[SF_PE] = np.nan
        self.sf[SF_PEREF] = np.nan
        self.sf[SF_TEMP] = p.temp_c if temp_c is None else float(temp_c)
        self.si = np.zeros(N_SI, np.int64)
        self.si[[SI_NINT, SI_FRAC, SI_W, SI_RATIO]] = (self.nint, self.frac, self.w, self.nint)
        self.si[SI_NCUR] = self.nint
        self.icp = None
        self.qdt = np.zeros(0) if p.pump.table is None else np.ascontiguousarray(p.pump.table.grid)
        self.qr = np.zeros(0)
        self.pxs = np.array([1e301, 0.0])                        # the pump's hold after a reset (_period)
        self.set_codes(int(p.vco.bands[len(p.vco.bands) // 2]), p.vco.fine_mid, int(p.pump.codes[0]), 0, 0)
        self._up_before_s = 0.0
        if first < 0:                                            # the reference's edge before e_0
            self.si[SI_UP] = 1
            self.si[SI_FIRST] = 1
            self.si[SI_NREF] = 1
            self.sf[SF_TFIRST] = first
            self.sf[SF_TLASTREF] = first
            self._up_before_s = -first
        _fb_edge(self.sf, self.si)                               # e_0 at t = 0
        self.si[SI_NFB] = 0
        if first < 0:
            self.sf[SF_TRESET] = p.pump.overlap                  # both flops set at t = 0

    def _load_filter(self, vtune0):
        """The filter as the loop loads it, its loads at params' load_vtune(VTUNE0) for the whole run."""
        self.load_vtune = self.p.load_vtune(vtune0)
        self.filter = self.p.filter_at(self.load_vtune)
        self.cfg[[CF_TAU2, CF_TAU3]] = (self.filter.tau2, self.filter.tau3)
        # the preset network's modes (NaN without a preset section: set_codes refuses the preset then)
        pr = self.p.preset
        self.preset_r_ohm = math.nan if pr is None else pr.r_ohm
        self._preset_modes()

    def _preset_modes(self):
        r = self.preset_r_ohm
        self.pre = np.full((7, 3), np.nan) if math.isnan(r) else self.filter.preset_modes(r)
        self.preset_tau_s = math.nan if math.isnan(r) else self.filter.preset_tau(r)

    def set_preset_path(self, preset):
        """The preset's path from another measurement (a params preset section, e.g. one temperature
        end's, for a start at that temperature): its modes and time constant replace the corner's."""
        self.preset_r_ohm = Preset(preset).r_ohm
        self._preset_modes()

    # codes and temperature
    def set_codes(self, band, fine, icp, preset, pd):
        p = self.p
        self.si[SI_JBAND] = p.vco.band_index(band)
        if not 0 <= int(fine) <= N_FINE - 1:
            raise ValueError(f"fine code {fine} is not 0..{N_FINE - 1}")
        self.si[SI_FINE] = int(fine)
        if icp != self.icp:
            up, dn = p.pump.tables(icp)
            self.iup, self.idn = np.ascontiguousarray(up), np.ascontiguousarray(dn)
            if p.pump.table is not None:
                self.qr = np.ascontiguousarray(p.pump.table.residual(icp))
            self.icp = icp
        if preset and math.isnan(self.preset_r_ohm):
            raise ValueError("params: no preset section (model/blocks.py's item 4b, the preset path's resistances): "
                             "the model's preset ties the filter to vmid through it")
        self.si[SI_PRESET] = 1 if preset else 0
        self.si[SI_PD] = 1 if pd else 0
        self.band, self.fine = int(band), int(fine)

    def set_temp(self, temp_c):
        self.sf[SF_TEMP] = float(temp_c)

    @property
    def vtune_v(self):
        return float(self.sf[SF_X2])

    @property
    def t_s(self):
        return float(self.sf[SF_T])

    @property
    def te_s(self):
        return float(self.sf[SF_TE])

    @property
    def temp_c(self):
        return float(self.sf[SF_TEMP])

    def run(self, ncyc, temp_rate_c_per_s=0.0, record_fb=0):
        """Advance ncyc reference periods in numba; one array entry a period (see _advance)."""
        ncyc = int(ncyc)
        if self._up_before_s > 0:
            # the up pulse from the reference's edge before t = 0 up to it, with the codes now in force
            if self.si[SI_PD] == 0 and self.si[SI_PRESET] == 0:
                x = self.sf[[SF_X0, SF_X1, SF_X2]].copy()
                i_up = float(np.interp(x[0], self.p.pump.vout, self.iup))
                xo, _ = self.filter.propagate(x, i_up, self._up_before_s)
                self.sf[[SF_X0, SF_X1, SF_X2]] = xo
            self._up_before_s = 0.0
        self.cfg[CF_TEMPRATE] = float(temp_rate_c_per_s)
        out = {"fb_edges": np.zeros(ncyc, np.int64), "hi": np.zeros(ncyc, np.int64), "lo": np.zeros(ncyc, np.int64),
               "vtune_v": np.zeros(ncyc), "te_s": np.zeros(ncyc), "te_min_s": np.zeros(ncyc),
               "te_max_s": np.zeros(ncyc), "phase_error_s": np.zeros(ncyc), "phase_error_ref_s": np.zeros(ncyc),
               "ref_time_s": np.zeros(ncyc)}
        fbt = np.zeros(int(record_fb))
        f = self.filter
        nrec = _advance(self.sf, self.si, self.cfg, f.lam, f.V, f.Vinv, f.b, self.pre, self.p.vco.coef, self.p.vco.temps,
                        self.p.pump.vout, self.iup, self.idn, ncyc, out["fb_edges"], out["hi"], out["lo"],
                        out["vtune_v"], out["te_s"], out["te_min_s"], out["te_max_s"], out["phase_error_s"],
                        out["phase_error_ref_s"], out["ref_time_s"], fbt, 0, self.p.vco.vt, self.p.vco.fine_off,
                        self.qdt, self.qr, self.pxs)
        self.cfg[CF_TEMPRATE] = 0.0
        out["fb_times_s"] = fbt[:nrec]
        return out

    def step(self):
        """One reference period, up to and including the next reference edge."""
        r = self.run(1, record_fb=8)
        return {"ref_time_s": float(r["ref_time_s"][0]), "fb_times_s": [float(t) for t in r["fb_times_s"]],
                "phase_error_s": float(r["phase_error_s"][0]), "phase_error_ref_s": float(r["phase_error_ref_s"][0]),
                "vtune_v": float(r["vtune_v"][0]),
                "hi": int(r["hi"][0]), "lo": int(r["lo"][0]), "te_s": float(r["te_s"][0])}


# ------------------------------------------------------------------------ measurements of a run

def locked_pair_errors(params, icp_table, nint, frac, w, settle, ncyc):
    """The model's locked run at N = nint + frac/2^w from its preset (pick_preset; the pump code
    icp_table[band]): settle reference periods, then ncyc more, each reference edge's pair read once
    (nearest_phase_error: the run's phase_error_s, the last pair completed in each period, would drop a
    lagging pair whenever the next one completes in the same period). Returns (preset, code, e), e the
    ncyc pair errors (fb minus ref, s); raises ValueError when a reference edge has no fb edge within
    half a period."""
    p = as_params(params)
    pre = pick_preset(p, nint + frac / 2 ** w)
    code = int(icp_table[pre["band"]])
    m = LoopModel(p, nint, frac, w, vtune0=pre["vtune"], first_ref_s=1 / p.fref)
    m.set_codes(pre["band"], pre["fine"], code, 0, 0)
    m.run(settle)
    r = m.run(ncyc + 2, record_fb=2 * ncyc + 16)
    # the first and the last edge may pair with an fb edge outside the record
    e = nearest_phase_error(r["ref_time_s"], r["fb_times_s"], 1 / p.fref)[1:-1]
    if e.size != ncyc or not np.all(np.isfinite(e)):
        raise ValueError("the model's locked run has reference edges without an fb edge within half a period")
    return pre, code, e


def nearest_phase_error(ref_times, fb_times, tref):
    """For each reference edge with an fb edge within half a period: fb minus ref (s), as
    tools/loopmeas.py's phase_error (positive when fb lags)."""
    ref_times = np.asarray(ref_times, float)
    fb_times = np.asarray(fb_times, float)
    if fb_times.size == 0:
        return np.full(ref_times.size, np.nan)
    j = np.clip(np.searchsorted(fb_times, ref_times), 1, max(fb_times.size - 1, 1))
    earlier = fb_times[np.minimum(j - 1, fb_times.size - 1)]
    later = fb_times[np.minimum(j, fb_times.size - 1)]
    nearest = np.where(np.abs(earlier - ref_times) <= np.abs(later - ref_times), earlier, later)
    err = nearest - ref_times
    return np.where(np.abs(err) < 0.5 * tref, err, np.nan)


@njit(cache=True)
def _window_pp(s, t, te, te_min, te_max, window):
    n = t.size
    out = np.full(n, np.nan)
    j0 = 0
    for k in range(n):
        lo = t[k] - window * (1 + 1e-9)
        while j0 < k and s[j0] < lo:
            j0 += 1
        if s[0] > t[k] - window * (1 - 1e-9):
            continue                                  # the window starts before the data
        hi_v = -1e300
        lo_v = 1e300
        if j0 > 0 and t[j0 - 1] >= lo:                # the edge at the window's start itself
            hi_v = te[j0 - 1]
            lo_v = te[j0 - 1]
        for j in range(j0, k + 1):
            if te_max[j] > hi_v:
                hi_v = te_max[j]
            if te_min[j] < lo_v:
                lo_v = te_min[j]
        out[k] = hi_v - lo_v
    return out


def window_tie_pp(t, te, te_min=None, te_max=None, window=LOCK_WINDOW_S, t_start=None):
    """Peak-to-peak TE over [T - window, T] for each period end T = t[k] (tools/loopmeas.py's TIE over
    a window, aligned in phase alone, so only differences count): te[k] is TE at t[k]; te_min[k] and
    te_max[k] its extremes over the edges of period k, (t[k-1], t[k]] (default te itself). A period
    counts whole when it starts inside the window, and by its end sample when only that is inside.
    Period 0 starts at t_start (default one period before t[0]); NaN while the window starts before
    the data."""
    t = np.asarray(t, float)
    te = np.asarray(te, float)
    te_min = te if te_min is None else np.asarray(te_min, float)
    te_max = te if te_max is None else np.asarray(te_max, float)
    if not (t.shape == te.shape == te_min.shape == te_max.shape) or t.ndim != 1 or t.size < 2:
        raise ValueError("window_tie_pp: t, te, te_min, te_max must be 1-D arrays of one length (at least 2)")
    if np.any(np.diff(t) <= 0) or not (np.all(np.isfinite(te_min)) and np.all(np.isfinite(te_max))
                                       and np.all(np.isfinite(te))):
        raise ValueError("window_tie_pp: times not ascending or TE not finite")
    if np.any(te_min > te) or np.any(te > te_max):
        raise ValueError("window_tie_pp: te outside te_min..te_max")
    if not window > 0:
        raise ValueError("window_tie_pp: the window must be positive")
    s = np.empty_like(t)
    s[1:] = t[:-1]
    s[0] = t[0] - (t[1] - t[0]) if t_start is None else float(t_start)
    return _window_pp(s, t, te, te_min, te_max, float(window))


def lock_time(t, te, te_min=None, te_max=None, window=LOCK_WINDOW_S, limit_ps=LOCK_TIE_PS, t_start=None):
    """The first period end T at which the peak-to-peak TE over [T - window, T] is under limit_ps and
    stays so to the end of the run (tools/loopmeas.py's lock_tie_pp_ps over a sliding window).
    Returns (T, or NaN if it is not under the limit at the end; the sliding peak to peak in ps)."""
    pp = window_tie_pp(t, te, te_min, te_max, window, t_start) * 1e12
    ok = pp < limit_ps
    if not ok[-1]:
        return math.nan, pp
    bad = np.nonzero(~ok)[0]                   # NaN (window not full) counts as not yet
    k = bad[-1] + 1 if bad.size else 0
    return float(np.asarray(t)[k]), pp


def phase_step(params, band, fine, icp, vtune0, step_s=1.0e-9, t_stop=3.0e-6, nint=24, frac=314573, w=20,
               temp_c=None, window=LOCK_WINDOW_S, limit_ps=LOCK_TIE_PS):
    """The loop's response to the start of benches/loop.py: codes band/fine/icp, the filter's three nodes
    at vtune0 (one voltage, or the three of LoopModel), the first fb edge (a VCO edge, modulator just out of reset) at t = 0 and the first
    reference edge step_s after it (the feedback leads by step_s; a negative step_s, at most half a
    period, puts the reference's edge before the fb edge, so fb lags by -step_s), run to t_stop.

    Returns a dict of numpy arrays at each reference edge: ref_time_s, te_s (output time error against
    an ideal clock at N f_ref, zero at t = 0), te_min_s/te_max_s (over each period's edges),
    phase_error_s (nearest fb edge minus the reference edge), vtune_v, tie_pp_ps (over the trailing
    window), fb_times_s; and lock_time_s (first T with tie_pp under limit_ps for good, NaN if none),
    n_ratio, f_ideal_hz."""
    p = as_params(params)
    m = LoopModel(p, nint, frac, w, vtune0=vtune0, first_ref_s=step_s, temp_c=temp_c)
    m.set_codes(band, fine, icp, 0, 0)
    ncyc = int(math.ceil((t_stop - step_s) * p.fref)) + 1
    r = m.run(ncyc, record_fb=ncyc * 3 + 16)
    fb = np.concatenate([[0.0], r["fb_times_s"]])
    r["fb_times_s"] = fb
    r["phase_error_s"] = nearest_phase_error(r["ref_time_s"], fb, 1 / p.fref)
    # period 0 runs from the start (t = 0, TE = 0) to the first reference edge
    r["te_min_s"][0] = min(r["te_min_s"][0], 0.0)
    r["te_max_s"][0] = max(r["te_max_s"][0], 0.0)
    t_lock, pp = lock_time(r["ref_time_s"], r["te_s"], r["te_min_s"], r["te_max_s"], window, limit_ps, t_start=0.0)
    r["tie_pp_ps"] = pp
    r["lock_time_s"] = t_lock
    r["n_ratio"] = m.n_ratio
    r["f_ideal_hz"] = m.f_ideal
    return r


def matched_pump(params):
    """A copy of the params dict whose pump sources and sinks the same current, the mean of the two
    measured ones, at every code and output voltage (the overlap kept): a loop whose detector and pump
    deliver no net charge at zero phase error, so that its only phase error in lock is the modulator's."""
    if not isinstance(params, dict):
        raise ValueError("matched_pump needs the params dict")
    pump = Pump(_get(params, "pump", "params"))
    mean = 0.5 * (pump.i_up + pump.i_dn)
    out = dict(params)
    out["pump"] = {**params["pump"], "i_up_a": mean.tolist(), "i_dn_a": mean.tolist()}
    return out


def preset_bands(params, f_targets, temp_c=None, fine=None):
    """pick_preset's rule for many output frequencies at once: (band, vtune) arrays, band -1 and vtune
    NaN where no measured band reaches the frequency within the measured vtune range."""
    p = as_params(params)
    temp = p.temp_c if temp_c is None else float(temp_c)
    fine = p.vco.fine_mid if fine is None else int(fine)
    f_targets = np.atleast_1d(np.asarray(f_targets, float))
    mid = 0.5 * (p.vtlo + p.vthi)
    best_b = np.full(f_targets.size, -1)
    best_v = np.full(f_targets.size, np.nan)
    for band in p.vco.bands:                     # measured bands only, ascending
        v, f = p.vco.curve(int(band), fine, temp)
        if np.any(np.diff(f) <= 0):
            continue
        inside = (f_targets >= f[0]) & (f_targets <= f[-1])
        vb = np.where(inside, np.interp(f_targets, f, v), np.nan)
        better = inside & ((best_b < 0) | (np.abs(vb - mid) < np.abs(best_v - mid)))
        best_b = np.where(better, int(band), best_b)
        best_v = np.where(better, vb, best_v)
    return best_b, best_v


def pick_preset(params, n_ratio, temp_c=None, fine=None):
    """The band whose measured tuning curve reaches N times the reference nearest the middle of the
    drift window (vtlo..vthi), and the tuning voltage where it does: {"band", "fine", "vtune"}.
    Fails when no band reaches it within the measured tuning range."""
    p = as_params(params)
    temp = p.temp_c if temp_c is None else float(temp_c)
    fine = p.vco.fine_mid if fine is None else int(fine)
    target = float(n_ratio) * p.fref
    b, _ = preset_bands(p, [target], temp, fine)
    if b[0] < 0:
        raise ValueError(f"no band reaches {target / 1e9:.4f} GHz at {temp:g} C within the measured vtune range")
    return {"band": int(b[0]), "fine": fine, "vtune": float(p.vco.vtune_for(int(b[0]), fine, target, temp))}


def linear_view(params, band, vtune, icp, n_ratio, temp_c=None, fine=None, values=None):
    """The loop's linear view at an operating point, through model/loop_design.py: the local VCO gain
    df/dvtune at vtune, the pump current there ((i_up + i_dn)/2 with the pump output at vtune), the
    filter as the loop loads it at vtune (params' cell with its node loads there, Params.loaded_values;
    or VALUES as given). Returns kvco_hz_per_v, icp_a, fc_hz, pm_deg, bw_hz and the loads taken,
    c_in_f and c_vtune_f (None with VALUES given)."""
    p = as_params(params)
    temp = p.temp_c if temp_c is None else float(temp_c)
    kvco = p.vco.gain(band, vtune, temp)
    if kvco <= 0:
        raise ValueError(f"band {band}: the tuning curve does not rise at {vtune:.3f} V")
    iu, idn = p.pump.currents(icp, vtune)
    icp_a = 0.5 * (iu + idn)
    loads = p.loads.at(vtune) if values is None else (None, None)
    vals = ld.with_loads(p.filter.values(), *loads) if values is None else tuple(values)
    fc, pm = ld.crossover_and_margin(icp_a, kvco, n_ratio, vals)
    bw = ld.closed_loop_bw(icp_a, kvco, n_ratio, vals)
    return {"kvco_hz_per_v": kvco, "icp_a": icp_a, "fc_hz": fc, "pm_deg": pm, "bw_hz": bw,
            "c_in_f": loads[0], "c_vtune_f": loads[1]}
