"""Tests of the edge-by-edge loop model (model/pll_model.py): signals with known answers.

The parameters are a synthetic dict in the interface's layout (typed-in figures of the typical corner:
band 21 near 3.645 GHz, 25 uA a pump code, the lpf as designed), not a measurement.
"""
import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg as sl

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop_design as ld  # noqa: E402
import mash  # noqa: E402
import pll_model as pm  # noqa: E402

FREF = 150e6
VALUES = (13.4e3, 2.1e-12, 74e-12, 13.4e3, 1.23e-12)
# the filter's node loads, typed-in figures of the fast corner at -40 C (model/blocks.py's item 6)
LOADS = {"vtune_v": [0.3, 0.45, 0.6, 0.75, 0.9], "band": 8,
         "c_vco_f": [453e-15, 402e-15, 364e-15, 332e-15, 302e-15], "c_vtune_f": [22e-15] * 5,
         "c_in_f": [270e-15, 169e-15, 115e-15, 116e-15, 116e-15]}


# the preset's path, typed-in figures near the typical corner's at 27 C (model/blocks.py's item 4b)
PRESET = {"r_vmid_ohm": 475.0, "r_switch_ohm": 2300.0}


def synthetic(kvco=None, up_scale=1.004, dn_scale=1.042, overlap=470e-12, tc_ppm=-40.0):
    """32 bands 0.42% apart; band 21 at 27 C: 3.645 GHz near 0.57 V, 111 MHz/V at mid-range (or a
    straight line of kvco Hz/V through 3.645 GHz at 0.6 V); tc_ppm per kelvin."""
    temps, bands, vt = [-40.0, 27.0, 105.0], list(range(32)), [0.3, 0.5, 0.6, 0.7, 0.9]
    f0 = 3.6489e9
    if kvco is None:
        base = np.array([-23.4e6, -11.1e6, 0.0, 11.1e6, 32.4e6])
    else:
        f0 = 3.645e9
        base = kvco * (np.array(vt) - 0.6)
    f = [[list((f0 * 1.0042 ** (b - 21) + base * 1.0042 ** (3 * (b - 21))) * (1 + tc_ppm * 1e-6 * (t - 27)))
          for b in bands] for t in temps]
    vout = [round(0.1 * k, 2) for k in range(13)]
    iup = [[25e-6 * (c + 1) * up_scale * (1 - math.exp(-(1.2 - v) / 0.08)) for v in vout] for c in range(16)]
    idn = [[25e-6 * (c + 1) * dn_scale * (1 - math.exp(-v / 0.08)) for v in vout] for c in range(16)]
    return {"generated_by": "tests/test_model.py (synthetic)", "corner": "typical", "vdd": 1.2, "temp_c": 27.0,
            "fref_hz": FREF,
            "vco": {"temps_c": temps, "bands": bands, "vtune_v": vt, "f_hz": f, "fine_mid": 16,
                    "fine_hz": [1.6e6 * (k - 16) for k in range(32)], "fine_codes": list(range(32))},
            "pump": {"icp_codes": list(range(16)), "vout_v": vout, "i_up_a": iup, "i_dn_a": idn, "overlap_s": overlap},
            "filter": dict(zip(("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"), VALUES)),
            "bias": {"vmid_v": 0.6, "vthi_v": 0.8, "vtlo_v": 0.4}, "loads": copy.deepcopy(LOADS),
            "preset": dict(PRESET), "div": {"fmax_hz": 5.7e9}}


# ------------------------------------------------------------------------------------- filter

def test_filter_two_node_closed_form():
    """R3 open (1 Tohm): a current step into C1 || (R1 + C2). The charge i t spreads, and the
    difference d = v1 - v2 rises as (i R1 Cs / C1)(1 - exp(-t / (R1 Cs))), Cs = C1 C2 / (C1 + C2)."""
    r1, c1, c2 = 10e3, 2e-12, 20e-12
    f = pm.Filter({"r1_ohm": r1, "c1_f": c1, "c2_f": c2, "r3_ohm": 1e12, "c3_f": 1e-15})
    i, t = 50e-6, 7e-9
    x, _ = f.propagate([0.0, 0.0, 0.0], i, t)
    cs = c1 * c2 / (c1 + c2)
    d = i * r1 * cs / c1 * (1 - math.exp(-t / (r1 * cs)))
    vavg = i * t / (c1 + c2)
    assert x[0] == pytest.approx(vavg + d * c2 / (c1 + c2), rel=1e-6)
    assert x[1] == pytest.approx(vavg - d * c1 / (c1 + c2), rel=1e-6)


def test_filter_matches_matrix_exponential_and_conserves_charge():
    f = pm.Filter(dict(zip(("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"), VALUES)))
    x0, i, h = np.array([0.72, 0.55, 0.61]), -83e-6, 2.3e-9
    x, iv = f.propagate(x0, i, h)
    m = np.zeros((5, 5))
    m[:3, :3] = f.A
    m[0, 3] = i / VALUES[1]
    m[4, 2] = 1.0
    ref = sl.expm(m * h) @ np.array([*x0, 1.0, 0.0])
    assert np.allclose(x, ref[:3], rtol=0, atol=1e-12)
    assert iv == pytest.approx(ref[4], rel=1e-9)
    c = np.array([VALUES[1], VALUES[2], VALUES[4]])
    assert c @ x == pytest.approx(c @ x0 + i * h, rel=1e-12, abs=0)
    # a wrong sign of the input or a swapped R would move the answer far more than this
    x_back, _ = f.propagate(x0, -i, h)
    assert abs(x_back[0] - x[0]) > 0.1


# -------------------------------------------------------------------- frequency error and phase

def test_frequency_error_gives_the_right_phase_ramp():
    """Preset on (pump node at vmid, every node at vmid): the VCO stays at f(vmid), above N f_ref by
    eps. The output's time error ramps as t (1 - f / f_ideal) (negative: early), and the detector's
    error (fb minus ref) falls by Tref * eps... per cycle: -N/f spacing against Tref."""
    p = pm.Params(synthetic(kvco=100e6))
    f = float(p.vco.freq(21, 16, 0.6, 27.0))
    assert f == pytest.approx(3.645e9, rel=1e-9)
    nint = 24
    m = pm.LoopModel(p, nint=nint, frac=0, vtune0=0.6, first_ref_s=1e-9)
    m.set_codes(21, 16, 3, 1, 0)
    r = m.run(300, record_fb=400)
    f_ideal = nint * FREF
    eps = f / f_ideal - 1                         # +1.25 %
    assert np.allclose(r["te_s"], r["ref_time_s"] * (1 - f / f_ideal), rtol=1e-9, atol=1e-15)
    assert r["te_s"][-1] < 0
    fb = r["fb_times_s"]
    assert np.allclose(np.diff(fb), nint / f, rtol=1e-9)
    pe = pm.nearest_phase_error(r["ref_time_s"][:20], np.concatenate([[0.0], fb]), 1 / FREF)
    expected = np.arange(0, 20) * nint / f - r["ref_time_s"][:20]
    assert np.allclose(pe, np.where(np.abs(expected) < 0.5 / FREF, expected, np.nan), equal_nan=True, atol=1e-15)
    assert pe[5] - pe[4] == pytest.approx(-eps / (1 + eps) / FREF, rel=1e-6, abs=0)


def test_divider_periods_follow_the_modulator():
    p = pm.Params(synthetic(kvco=100e6))
    f = float(p.vco.freq(21, 16, 0.6, 27.0))
    m = pm.LoopModel(p, nint=24, frac=314573, vtune0=0.6)
    m.set_codes(21, 16, 3, 1, 0)
    r = m.run(400, record_fb=500)
    periods = np.diff(np.concatenate([[0.0], r["fb_times_s"]])) * f
    expect = mash.divide_ratios(24, 314573, 20, periods.size)
    assert np.allclose(periods, expect, atol=1e-6)


def test_fine_code_and_temperature_move_the_frequency():
    p = pm.Params(synthetic())
    assert (pm.FINE_BITS, pm.N_FINE) == (5, 32)
    f16 = float(p.vco.freq(21, 16, 0.6, 27.0))
    assert float(p.vco.freq(21, 19, 0.6, 27.0)) - f16 == pytest.approx(3 * 1.6e6)
    assert float(p.vco.freq(21, 31, 0.6, 27.0)) - f16 == pytest.approx(15 * 1.6e6)
    assert float(p.vco.freq(21, 0, 0.6, 27.0)) - f16 == pytest.approx(-16 * 1.6e6)
    assert float(p.vco.freq(21, 16, 0.6, 105.0)) / f16 == pytest.approx(1 - 40e-6 * 78, rel=1e-9)
    assert float(p.vco.freq(21, 16, 0.6, 66.0)) / f16 == pytest.approx(1 - 40e-6 * 39, rel=1e-9)
    # the measured points are reproduced exactly (an interpolant through them)
    raw = synthetic()["vco"]["f_hz"][1][21]
    assert np.allclose(p.vco.freq(21, 16, np.array([0.3, 0.5, 0.6, 0.7, 0.9]), 27.0), raw, rtol=1e-13, atol=0)
    for bad in (32, -1):
        with pytest.raises(ValueError, match="not a code 0..31"):
            p.vco.fine_offset(bad)


# ----------------------------------------------------------------------- tuning curve and fine table

# the shape that broke the least-squares cubic: flat at low vtune (the varactor saturated at a small
# swing) and steep above it, in Hz over each 0.15 V step (typical, band 11: 5.2 against 18.8 MHz)
FLAT_VT = [0.3, 0.45, 0.6, 0.75, 0.9]
FLAT_STEPS = [5.2e6, 14.0e6, 18.8e6, 15.0e6]
FLAT_F = list(3.6e9 + np.concatenate([[0.0], np.cumsum(FLAT_STEPS)]))


def flat_params(vmid=0.6):
    """synthetic() with every band's curve FLAT_F times the band's ratio (one temperature), vtune at FLAT_VT."""
    d = synthetic()
    d["vco"]["temps_c"] = [27.0]
    d["vco"]["vtune_v"] = FLAT_VT
    d["vco"]["f_hz"] = [[[x * 1.0042 ** (b - 21) for x in FLAT_F] for b in range(32)]]
    d["bias"]["vmid_v"] = vmid
    return d


def three_point_end(h0, h1, m0, m1):
    """The end gain before Hyman's limits: ((2 h0 + h1) m0 - h0 m1) / (h0 + h1)."""
    return ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)


def test_the_knot_gains_are_the_splines_inside_and_three_point_at_the_ends():
    # data from a rising cubic: the not-a-knot spline is the cubic itself, so the interior gains are
    # its derivative; the ends take the three-point rule, written out
    vt = np.array(FLAT_VT)
    u = vt - 0.6
    f = 3.6e9 + 100e6 * u + 200e6 * u ** 3
    d = pm.curve_gains(vt, f)
    assert np.allclose(d[1:-1], 100e6 + 600e6 * u[1:-1] ** 2, rtol=1e-9, atol=0)   # 113.5, 100, 113.5 MHz/V
    m = np.diff(f) / np.diff(vt)
    assert d[0] == pytest.approx(three_point_end(0.15, 0.15, m[0], m[1]), rel=1e-9)   # 145 MHz/V
    assert d[-1] == pytest.approx(three_point_end(0.15, 0.15, m[-1], m[-2]), rel=1e-9)
    assert d[0] == pytest.approx(145e6, rel=1e-9) and d[2] == pytest.approx(100e6, rel=1e-9)
    # a step in the data: the spline overshoots, and Hyman's limits hold each gain to
    # 0 <= d_k <= 3 min(m_k-1, m_k); every segment still rises
    steps = np.array([1e6, 1e6, 50e6, 1e6])
    g = 3.6e9 + np.concatenate([[0.0], np.cumsum(steps)])
    d = pm.curve_gains(vt, g)
    m = steps / 0.15
    # the spline's slopes here are 197, -88.6, 197, 320, -456 MHz/V: the second is held at 0, the
    # third and fourth at 3 x 6.67 MHz/V (the flat chords beside the step), the ends by the rule
    assert d[1] == 0.0
    assert d[2] == pytest.approx(3 * m[1], rel=1e-12) and d[3] == pytest.approx(3 * m[3], rel=1e-12)
    assert np.all(d >= 0) and np.all(d[1:-1] <= 3 * np.minimum(m[:-1], m[1:]) * (1 + 1e-12))
    p = pm.Params(dict(flat_params(), vco=dict(flat_params()["vco"],
                                              f_hz=[[[x * 1.0042 ** (b - 21) for x in g] for b in range(32)]])))
    v, f2 = p.vco.curve(21, 8, 27.0, n=20001)
    assert np.all(np.diff(f2) >= 0) and np.array_equal(p.vco.freq(21, 16, vt, 27.0), g)


def test_a_flat_then_steep_curve_is_interpolated_monotone_through_its_points():
    # the least-squares cubic through these five points dips near 0.3 V: the shape that broke it
    u = np.array(FLAT_VT) - 0.6
    cubic = np.polynomial.polynomial.polyfit(u, FLAT_F, 3)
    grid = np.linspace(-0.3, 0.3, 601)
    assert np.min(np.diff(np.polynomial.polynomial.polyval(grid, cubic))) < 0
    p = pm.Params(flat_params())
    # through every point (band 21 is FLAT_F itself)
    assert np.array_equal(p.vco.freq(21, 16, np.array(FLAT_VT), 27.0), np.array(FLAT_F))
    # rising everywhere, inside the measured range and on the end tangents beyond it
    v, f = p.vco.curve(21, 8, 27.0, n=20001)
    assert np.all(np.diff(f) > 0)
    assert np.all(np.diff(p.vco.freq(21, 16, np.linspace(0.0, 1.2, 1201), 27.0)) > 0)
    # the gain at each knot: the not-a-knot spline's inside (scipy's), the three-point rule at the ends
    from scipy.interpolate import CubicSpline
    want = CubicSpline(FLAT_VT, FLAT_F, bc_type="not-a-knot")(FLAT_VT, 1)
    m = np.array(FLAT_STEPS) / 0.15
    want[0] = three_point_end(0.15, 0.15, m[0], m[1])               # 5.33 MHz/V
    want[-1] = three_point_end(0.15, 0.15, m[-1], m[-2])            # 87.3 MHz/V
    got = [p.vco.gain(21, x, 27.0) for x in FLAT_VT]
    assert np.allclose(got, want, rtol=1e-6, atol=0)
    # the interior knot 0.45 V: 67.2 MHz/V, inside Hyman's 3 x 34.7 MHz/V, not PCHIP's 50.6 MHz/V
    assert got[1] == pytest.approx(67.1666667e6, rel=1e-6)
    # on the end tangents outside the measured range
    assert float(p.vco.freq(21, 16, 0.2, 27.0)) == pytest.approx(FLAT_F[0] - 0.1 * want[0], rel=1e-13)
    assert float(p.vco.freq(21, 16, 1.0, 27.0)) == pytest.approx(FLAT_F[-1] + 0.1 * want[-1], rel=1e-13)
    assert p.vco.gain(21, 0.1, 27.0) == pytest.approx(want[0], rel=1e-9)
    # between the knots: the cubic Hermite segments with those gains (scipy's CubicHermiteSpline),
    # which the numba core evaluates too (_fcurve)
    from scipy.interpolate import CubicHermiteSpline
    herm = CubicHermiteSpline(FLAT_VT, FLAT_F, want)
    x = np.array([0.31, 0.4, 0.52, 0.66, 0.83, 0.899])
    ref = herm(x)
    assert np.allclose(p.vco.freq(21, 16, x, 27.0), ref, rtol=1e-14, atol=0)
    c = p.vco.coef_at(21, 27.0)
    assert np.allclose([pm._fcurve(c, p.vco.vt, float(xx)) for xx in x], ref, rtol=1e-14, atol=0)
    assert np.allclose([pm._dfcurve(c, p.vco.vt, float(xx)) for xx in x], herm(x, 1),
                       rtol=1e-9, atol=0)


def test_the_core_runs_on_the_interpolant_between_knots():
    """Preset on with vmid between two knots (0.52 V): every node at vmid, so the VCO stays at
    P(0.52) plus the fine code's offset, and fb's spacing is N / f."""
    from scipy.interpolate import CubicHermiteSpline
    d = flat_params(vmid=0.52)
    d["bias"]["vtlo_v"] = 0.4
    p = pm.Params(d)
    herm = CubicHermiteSpline(FLAT_VT, FLAT_F, pm.curve_gains(np.array(FLAT_VT), np.array(FLAT_F)))
    f = float(herm(0.52)) + d["vco"]["fine_hz"][11]
    m = pm.LoopModel(p, nint=24, frac=0, vtune0=0.52, first_ref_s=1e-9)
    m.set_codes(21, 11, 3, 1, 0)
    r = m.run(50, record_fb=80)
    assert np.allclose(np.diff(r["fb_times_s"]), 24 / f, rtol=1e-12, atol=0)


def _curve_mutations():
    yield "falling order", lambda d: d["vco"]["f_hz"][1][4].reverse(), r"band 4 at 27 C: 0.3 V 3\.\d+ GHz, 0.5 V"
    yield "a dip", lambda d: d["vco"]["f_hz"][2][5].__setitem__(2, d["vco"]["f_hz"][2][5][1] - 1e3), \
        r"band 5 at 105 C: 0.3 V .*, 0.6 V 3\.\d+ GHz"
    yield "a flat step", lambda d: d["vco"]["f_hz"][0][30].__setitem__(4, d["vco"]["f_hz"][0][30][3]), \
        r"band 30 at -40 C"


@pytest.mark.parametrize("name,mutate,match", list(_curve_mutations()), ids=[n for n, _, _ in _curve_mutations()])
def test_a_curve_that_does_not_rise_fails_with_its_band_and_points(name, mutate, match):
    d = synthetic()
    mutate(d)
    with pytest.raises(ValueError, match="vco.f_hz does not rise with vtune in " + match):
        pm.Params(d)


# unequal steps of the fine bank (Hz a code): a code's offset is the table's, not a unit times the code
# (31 steps: 1.4 MHz from code 15 to the middle code 16, 2.5 MHz from 16 to 17)
FINE_STEPS = [0.9e6, 1.0e6, 1.1e6, 1.2e6, 1.3e6, 1.0e6, 0.8e6, 1.2e6, 0.9e6, 1.1e6, 1.0e6, 1.3e6, 0.7e6, 1.0e6, 1.2e6,
              1.4e6, 2.5e6,
              1.1e6, 0.7e6, 1.2e6, 1.0e6, 0.9e6, 1.3e6, 1.0e6, 0.8e6, 1.1e6, 1.2e6, 0.9e6, 1.0e6, 1.3e6, 1.1e6]
FINE_TABLE = [float(sum(FINE_STEPS[:k]) - sum(FINE_STEPS[:16])) for k in range(32)]


def test_the_fine_code_takes_its_measured_offset():
    d = synthetic(kvco=100e6)
    d["vco"]["fine_hz"] = FINE_TABLE
    p = pm.Params(d)
    f16 = float(p.vco.freq(21, 16, 0.6, 27.0))
    for code in (0, 7, 15, 17, 24, 31):
        assert float(p.vco.freq(21, code, 0.6, 27.0)) - f16 == pytest.approx(FINE_TABLE[code], rel=1e-9, abs=1e-3)
    assert float(p.vco.freq(21, 17, 0.6, 27.0)) - f16 == pytest.approx(2.5e6, rel=1e-9)      # not the mean step
    assert float(p.vco.freq(21, 15, 0.6, 27.0)) - f16 == pytest.approx(-1.4e6, rel=1e-9)     # its own, below mid
    assert float(p.vco.freq(21, 31, 0.6, 27.0)) - f16 == pytest.approx(17.1e6, rel=1e-9)     # the top code
    assert float(p.vco.freq(21, 0, 0.6, 27.0)) - f16 == pytest.approx(-17.1e6, rel=1e-9)
    assert p.vco.fine_unit == pytest.approx((2.5e6 + 1.4e6) / 2)
    # in the numba core: preset on at vmid, fb's spacing N / (f + the table's offset)
    for code in (2, 17, 31):
        m = pm.LoopModel(p, nint=24, frac=0, vtune0=0.6, first_ref_s=1e-9)
        m.set_codes(21, code, 3, 1, 0)
        r = m.run(40, record_fb=60)
        assert np.allclose(np.diff(r["fb_times_s"]), 24 / (f16 + FINE_TABLE[code]), rtol=1e-12, atol=0)
    m = pm.LoopModel(p, nint=24, frac=0, vtune0=0.6, first_ref_s=1e-9)
    with pytest.raises(ValueError, match="not 0..31"):
        m.set_codes(21, 32, 3, 1, 0)
    # a falling bank (the table's sign) is taken as it is
    d["vco"]["fine_hz"] = [-x for x in FINE_TABLE]
    assert float(pm.Params(d).vco.freq(21, 24, 0.6, 27.0)) - f16 == pytest.approx(-FINE_TABLE[24], rel=1e-9)


def _fine_mutations():
    yield "short", lambda t: t[:31], "31 values"
    yield "the former 16", lambda t: t[8:24], "16 values"
    yield "one more", lambda t: t + [t[-1] + 1e6], "33 values"
    yield "not monotonic", lambda t: t[:18] + [t[17] - 1e5] + t[19:], r"codes 17->18 \(\+2\.5000 -> \+2\.4000 MHz\)"
    yield "two codes swapped", lambda t: t[:3] + [t[4], t[3]] + t[5:], "codes 3->4"
    yield "NaN", lambda t: t[:5] + [float("nan")] + t[6:], "not finite"
    yield "text", lambda t: t[:5] + ["1.0e6"] + t[6:], None
    yield "not zero at mid", lambda t: [x + 1e3 for x in t], "at fine_mid 16"
    yield "a number", lambda t: 1.6e6, "dimensions"


@pytest.mark.parametrize("name,mutate,match", list(_fine_mutations()), ids=[n for n, _, _ in _fine_mutations()])
def test_a_garbled_or_short_fine_table_fails(name, mutate, match):
    d = synthetic()
    d["vco"]["fine_hz"] = mutate(list(FINE_TABLE))
    with pytest.raises(ValueError, match=match):
        pm.Params(d)
    del d["vco"]["fine_hz"]
    with pytest.raises(ValueError, match="fine_hz"):
        pm.Params(d)


# ---------------------------------------------------------------------------------- linear view

def test_linear_view_matches_loop_design():
    params = synthetic(kvco=100e6, up_scale=1.0, dn_scale=1.0)
    lv = pm.linear_view(params, 21, 0.6, 3, 24.3)
    assert lv["kvco_hz_per_v"] == pytest.approx(100e6, rel=1e-6)
    icp = 100e-6 * (1 - math.exp(-0.6 / 0.08))            # the down current's table at 0.6 V
    assert lv["icp_a"] == pytest.approx(icp, rel=1e-6)
    # the filter as the loop loads it at 0.6 V (LOADS there: 115 fF on the pump's node, 364 + 22 fF on vtune)
    loaded = ld.with_loads(VALUES, 115e-15, 386e-15)
    assert lv["c_in_f"] == pytest.approx(115e-15, rel=1e-12, abs=0)
    assert lv["c_vtune_f"] == pytest.approx(386e-15, rel=1e-12, abs=0)
    fc, pmg = ld.crossover_and_margin(icp, 100e6, 24.3, loaded)
    assert lv["fc_hz"] == pytest.approx(fc, rel=1e-4)
    assert lv["pm_deg"] == pytest.approx(pmg, abs=0.01)
    assert lv["bw_hz"] == pytest.approx(ld.closed_loop_bw(icp, 100e6, 24.3, loaded), rel=1e-4)
    # the cell's own values when given
    cell = pm.linear_view(params, 21, 0.6, 3, 24.3, values=VALUES)
    assert cell["pm_deg"] == pytest.approx(ld.crossover_and_margin(icp, 100e6, 24.3, VALUES)[1], abs=0.01)
    assert cell["pm_deg"] > lv["pm_deg"] + 0.3 and cell["c_vtune_f"] is None
    # twice the code current: a larger bandwidth (not the same one)
    lv7 = pm.linear_view(params, 21, 0.6, 7, 24.3)
    assert lv7["bw_hz"] > 1.3 * lv["bw_hz"]


def test_small_phase_step_follows_the_linear_loop():
    """A 20 ps step with no modulator (frac 0), matched pump currents and no overlap: the event model's
    output time error must follow the linear loop's step response tau (G/(1+G)) built from the same
    pump current, VCO gain and filter (continuous time, valid for a bandwidth far below f_ref)."""
    params = synthetic(kvco=100e6, up_scale=1.0, dn_scale=1.0, overlap=0.0)
    nint, tau = 24, 20e-12
    # start exactly on frequency: vtune where f = 24 f_ref
    p = pm.Params(params)
    pre = pm.pick_preset(p, nint)
    band, v0 = pre["band"], pre["vtune"]
    r = pm.phase_step(p, band, 16, 3, v0, step_s=tau, t_stop=4e-6, nint=nint, frac=0)
    # linear loop: x' = A x + B i, i = Icp fref (TE - tau) [fb later than ref: UP on longer], TE' = -K (v3 - v0)/f,
    # the filter as the loop loads it at v0 (the run's loads)
    f = p.filter_at(v0)
    icp = pm.Pump(params["pump"]).currents(3, v0)[0]
    k = p.vco.gain(band, v0, 27.0)
    a = np.zeros((4, 4))
    a[:3, :3] = f.A
    a[0, 3] = icp * FREF / f.c1
    a[3, 2] = -k / (nint * FREF)
    bvec = np.zeros(4)
    bvec[0] = -icp * FREF * tau / f.c1
    # augmented with a constant input; states relative to v0
    m = np.zeros((5, 5))
    m[:4, :4] = a
    m[:4, 4] = bvec
    t = r["ref_time_s"]
    lin = np.array([(sl.expm(m * ti) @ np.array([0, 0, 0, 0, 1.0]))[3] for ti in t[::10]])
    model = r["te_s"][::10]
    # 1.3% with the loads; 2.1% against the cell's filter alone (the loads missing from the model)
    assert np.max(np.abs(model - lin)) < 0.017 * tau, np.max(np.abs(model - lin)) / tau
    assert model[-1] == pytest.approx(tau, rel=0.02, abs=0)


# ------------------------------------------------------------------------------------ lock time

def test_lock_time_of_a_decaying_error():
    """TE = A exp(-t/tau): the peak to peak over [T-W, T] is A exp(-T/tau)(exp(W/tau) - 1), under L
    from T = tau ln(A (exp(W/tau) - 1) / L) on."""
    tref = 1 / FREF
    t = np.arange(1, 2000) * tref
    a, tau, w, lim = 1e-9, 300e-9, 200e-9, 20e-12
    te = a * np.exp(-t / tau)
    tl, pp = pm.lock_time(t, te, window=w, limit_ps=lim * 1e12, t_start=0.0)
    expect = tau * math.log(a * (math.exp(w / tau) - 1) / lim)
    assert expect <= tl < expect + tref + 1e-15
    # a later 30 ps excursion moves the lock time past it; one before the lock changes nothing
    late = te.copy()
    late[1500] += 30e-12
    assert pm.lock_time(t, late, window=w, limit_ps=lim * 1e12, t_start=0.0)[0] > t[1500] + w - 2 * tref
    early = te.copy()
    early[100] += 30e-12
    assert pm.lock_time(t, early, window=w, limit_ps=lim * 1e12, t_start=0.0)[0] == tl
    # never under the limit at the end: NaN
    bad = a * np.ones_like(t) + 25e-12 * (np.arange(t.size) % 2)
    assert math.isnan(pm.lock_time(t, bad, window=w, limit_ps=lim * 1e12)[0])


def test_window_peak_to_peak_uses_the_window_only():
    t = np.arange(1, 101) * 10e-9
    te = np.zeros(100)
    te[10] = 50e-12                         # inside [T-200ns, T] for T = t[10]..t[29]
    pp = pm.window_tie_pp(t, te, window=200e-9, t_start=0.0)
    assert np.isnan(pp[:19]).all()           # window not full before 200 ns
    assert pp[19] == pytest.approx(50e-12) and pp[30] == pytest.approx(50e-12)   # t[10] = T - 200 ns at k = 30
    assert pp[31] == 0.0
    # a period's extremes count when the period lies in the window
    lo = te.copy()
    lo[40] = -10e-12
    pp = pm.window_tie_pp(t, te, lo, te, window=200e-9, t_start=0.0)
    assert pp[59] == pytest.approx(10e-12) and pp[60] == 0.0
    with pytest.raises(ValueError):
        pm.window_tie_pp(t, te, te + 1e-12, te)


def test_phase_step_start_and_preset_pick():
    params = synthetic()
    pre = pm.pick_preset(params, 24 + 314573 / 2**20)
    assert pre["band"] == 21 and 0.55 < pre["vtune"] < 0.59
    f = float(pm.Params(params).vco.freq(21, 16, pre["vtune"], 27.0))
    assert f == pytest.approx((24 + 314573 / 2**20) * FREF, rel=1e-9)
    # nearest the window's middle: at -40 C (0.27% higher) a lower band takes over
    cold = pm.pick_preset(params, 24.3, temp_c=-40.0)
    assert cold["band"] < 21
    p = pm.Params(params)
    dist = {b: abs(v - 0.6) for b in range(32) if (v := p.vco.vtune_for(b, 16, 24.3 * FREF, -40.0)) is not None}
    assert len(dist) >= 2 and cold["band"] == min(dist, key=dist.get)
    r = pm.phase_step(params, pre["band"], 16, 3, pre["vtune"], step_s=1.07e-9, t_stop=1.0e-6)
    assert r["phase_error_s"][0] == pytest.approx(-1.07e-9, abs=1e-13)   # fb leads by the step
    assert r["te_s"][-1] > 0.5e-9            # the output moves later, toward the reference
    with pytest.raises(ValueError):
        pm.pick_preset(params, 30.0)


# ---------------------------------------------------------------------------------- bad params

def _mutations():
    def drop(d, *path):
        for key in path[:-1]:
            d = d[key]
        del d[path[-1]]

    def setv(d, value, *path):
        for key in path[:-1]:
            d = d[key]
        d[path[-1]] = value

    yield "no filter", lambda d: drop(d, "filter")
    yield "no c2", lambda d: drop(d, "filter", "c2_f")
    yield "negative r1", lambda d: setv(d, -1.0, "filter", "r1_ohm")
    yield "text for a current", lambda d: setv(d, "100u", "pump", "overlap_s")
    yield "f_hz short", lambda d: setv(d, d["vco"]["f_hz"][:2], "vco", "f_hz")
    yield "vtune not ascending", lambda d: setv(d, [0.3, 0.6, 0.5, 0.7, 0.9], "vco", "vtune_v")
    yield "negative down current", lambda d: setv(d, [[-x for x in row] for row in d["pump"]["i_dn_a"]], "pump", "i_dn_a")
    yield "NaN frequency", lambda d: d["vco"]["f_hz"][0][0].__setitem__(2, float("nan"))
    yield "falling tuning curve", lambda d: d["vco"]["f_hz"][1][4].reverse()
    yield "window upside down", lambda d: setv(d, 0.3, "bias", "vthi_v")
    yield "no fref", lambda d: drop(d, "fref_hz")


@pytest.mark.parametrize("name,mutate", list(_mutations()), ids=[n for n, _ in _mutations()])
def test_garbled_params_raise(name, mutate):
    d = copy.deepcopy(synthetic())
    mutate(d)
    with pytest.raises(ValueError):
        pm.LoopModel(d)


def test_bad_codes_raise():
    m = pm.LoopModel(synthetic())
    with pytest.raises(ValueError):
        m.set_codes(40, 16, 3, 0, 0)
    with pytest.raises(ValueError):
        m.set_codes(21, 16, 17, 0, 0)
    with pytest.raises(ValueError):
        m.set_codes(21, 32, 3, 0, 0)                     # the fine bank's codes are 0..31
    m.set_codes(21, 31, 3, 0, 0)


def test_unmeasured_bands_follow_one_over_f_squared():
    d = synthetic()
    keep = [10, 20]
    d["vco"]["bands"] = keep
    d["vco"]["f_hz"] = [[row[b] for b in keep] for row in d["vco"]["f_hz"]]
    p = pm.Params(d)
    f10, f20 = (np.array(d["vco"]["f_hz"][1][k]) for k in range(2))
    expect15 = 1 / np.sqrt(0.5 / f10 ** 2 + 0.5 / f20 ** 2)
    assert np.allclose(p.vco.f_full[1, 15], expect15, rtol=1e-12)
    y25 = 1 / f20 ** 2 + 0.5 * (1 / f20 ** 2 - 1 / f10 ** 2)                  # on from the end pair
    assert np.allclose(p.vco.f_full[1, 25], 1 / np.sqrt(y25), rtol=1e-12)
    assert np.allclose(p.vco.f_full[1, 10], f10) and p.vco.measured[10] and not p.vco.measured[15]
    # the preset picks measured bands only
    assert pm.pick_preset(d, 24.3)["band"] in keep


def test_phase_step_with_the_reference_before_the_first_fb_edge():
    params = synthetic()
    pre = pm.pick_preset(params, 24 + 314573 / 2**20)
    runs = {s: pm.phase_step(params, pre["band"], 16, 3, pre["vtune"], step_s=s, t_stop=1.6e-6)
            for s in (-100e-12, -50e-12, -1e-12, 1e-12)}
    final = {s: float(np.mean(r["te_s"][r["ref_time_s"] > 1.3e-6])) for s, r in runs.items()}
    # continuous through zero: a reference 1 ps before or after the fb edge gives the same response
    assert abs(final[-1e-12] - final[1e-12]) < 4e-12
    assert abs(runs[-1e-12]["lock_time_s"] - runs[1e-12]["lock_time_s"]) < 8e-9
    # 50 ps more of a reference lead moves the output's settled time error 50 ps earlier (not 100, not 25)
    d = final[-50e-12] - final[-100e-12]
    assert 45e-12 < d < 56e-12
    # the next reference edge is a period after the early one, and the first completed pair lags by the step
    assert runs[-50e-12]["ref_time_s"][0] == pytest.approx(1 / FREF - 50e-12, abs=1e-15)
    m = pm.LoopModel(params, 24, 314573, 20, vtune0=pre["vtune"], first_ref_s=-50e-12)
    assert m.sf[pm.SF_PE] == pytest.approx(50e-12, abs=1e-18)          # fb minus ref: positive, fb lags
    with pytest.raises(ValueError):
        pm.LoopModel(params, first_ref_s=-0.6 / FREF)


def test_up_pulse_before_the_first_fb_edge_charges_the_filter():
    params = synthetic()
    v0 = 0.6
    charge = {}
    for s in (-40e-12, -80e-12):
        m = pm.LoopModel(params, 24, 314573, 20, vtune0=v0, first_ref_s=s)
        m.set_codes(21, 16, 3, 0, 0)
        x0 = m.sf[[pm.SF_X0, pm.SF_X1, pm.SF_X2]].copy()
        m.run(0)                                        # applies the pulse before t = 0 and stops
        x = m.sf[[pm.SF_X0, pm.SF_X1, pm.SF_X2]]
        f = m.filter                                    # the filter as this run loads it
        charge[s] = f.c1 * (x[0] - x0[0]) + f.c2 * (x[1] - x0[1]) + f.c3 * (x[2] - x0[2])
    i_up = m.p.pump.currents(3, v0)[0]
    assert charge[-40e-12] == pytest.approx(i_up * 40e-12, rel=1e-6, abs=0)
    assert charge[-80e-12] == pytest.approx(2 * charge[-40e-12], rel=1e-4, abs=0)


def test_model_starts_from_three_filter_node_voltages():
    params = synthetic()
    m = pm.LoopModel(params, vtune0=(0.45, 0.58, 0.52))
    assert list(m.sf[[pm.SF_X0, pm.SF_X1, pm.SF_X2]]) == [0.45, 0.58, 0.52]
    one = pm.LoopModel(params, vtune0=0.57)
    assert list(one.sf[[pm.SF_X0, pm.SF_X1, pm.SF_X2]]) == [0.57] * 3
    for bad in ((0.5, 0.6), (0.5, float("nan"), 0.6)):
        with pytest.raises(ValueError):
            pm.LoopModel(params, vtune0=bad)
    # a pump node drawn 0.4 V low at the start moves the output later than a clean start does
    pre = pm.pick_preset(params, 24 + 314573 / 2**20)
    v = pre["vtune"]
    clean = pm.phase_step(params, pre["band"], 16, 3, v, step_s=-65e-12, t_stop=0.3e-6)
    drawn = pm.phase_step(params, pre["band"], 16, 3, (v - 0.4, v, v), step_s=-65e-12, t_stop=0.3e-6)
    k = np.searchsorted(clean["ref_time_s"], 60e-9)
    assert drawn["te_s"][k] > clean["te_s"][k] + 20e-12


# ------------------------------------------------------------------------------- matched pump

def test_matched_pump_takes_the_mean_and_removes_the_static_error():
    """Integer mode (no modulator): the mismatched pump (down 3.8% above up) settles where the up pulse
    is longer by overlap * (i_dn - i_up) / i_up (fb lags, positive), 470 ps * 0.038 / 1.004 = 17.8 ps;
    with matched_pump the loop settles at zero. The params given are left as they were."""
    params = synthetic(kvco=100e6)
    before = copy.deepcopy(params)
    matched = pm.matched_pump(params)
    assert params == before
    up, dn = np.array(matched["pump"]["i_up_a"]), np.array(matched["pump"]["i_dn_a"])
    assert np.array_equal(up, dn)
    assert np.allclose(up, 0.5 * (np.array(params["pump"]["i_up_a"]) + np.array(params["pump"]["i_dn_a"])))
    assert matched["pump"]["overlap_s"] == params["pump"]["overlap_s"]

    def settled(prm):
        p = pm.Params(prm)
        pre = pm.pick_preset(p, 24)
        r = pm.phase_step(p, pre["band"], 16, 3, pre["vtune"], step_s=20e-12, t_stop=6e-6, nint=24, frac=0)
        return float(np.nanmean(r["phase_error_s"][-50:-1]))
    expected = 470e-12 * (1.042 - 1.004) / 1.004
    assert settled(params) == pytest.approx(expected, rel=0.03)
    assert abs(settled(matched)) < 0.05e-12
    with pytest.raises(ValueError):
        pm.matched_pump({"pump": {"icp_codes": [1]}})


# ------------------------------------------------------------------------------ the filter's node loads

def _flat_loads(c_in, c_vco, c_vt):
    return {"vtune_v": [0.3, 0.9], "band": 8, "c_vco_f": [c_vco] * 2, "c_vtune_f": [c_vt] * 2, "c_in_f": [c_in] * 2}


def test_a_load_gives_the_closed_form_crossover_and_margin():
    """R3 of 1 ohm puts C3 beside C1: Z = (1 + s tz) / (s Ct (1 + s tp)), tz = R1 C2, tp = R1 C2 C1' / Ct,
    C1' = C1 + C3 + the loads, Ct = C1' + C2. With |G| = 1 at w0 = 1/sqrt(tz tp) (N chosen so), the
    crossover is w0 and the phase margin atan(sqrt(tz/tp)) - atan(sqrt(tp/tz))."""
    params = synthetic(kvco=100e6, up_scale=1.0, dn_scale=1.0)
    r1, c1, c2, r3, c3 = 10e3, 1.0e-12, 20e-12, 1.0, 0.5e-12
    params["filter"] = dict(zip(("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"), (r1, c1, c2, r3, c3)))
    c_in, c_vco, c_vt = 0.2e-12, 0.3e-12, 0.05e-12
    params["loads"] = _flat_loads(c_in, c_vco, c_vt)
    c1p = c1 + c3 + c_in + c_vco + c_vt
    ct = c1p + c2
    tz, tp = r1 * c2, r1 * c2 * c1p / ct
    w0 = 1 / math.sqrt(tz * tp)
    icp = pm.linear_view(params, 21, 0.6, 3, 24.0)["icp_a"]
    n = icp * 100e6 / (w0 ** 2 * ct * math.sqrt(tp / tz))     # |G(j w0)| = Icp Kvco / (N w0^2 Ct) sqrt(tz/tp) = 1
    lv = pm.linear_view(params, 21, 0.6, 3, n)
    assert lv["fc_hz"] == pytest.approx(w0 / (2 * math.pi), rel=1e-4, abs=0)
    margin = math.degrees(math.atan(math.sqrt(tz / tp)) - math.atan(math.sqrt(tp / tz)))
    assert lv["pm_deg"] == pytest.approx(margin, abs=0.01)
    # the cell alone (the loads left out) is another loop: 4.2 degrees more margin, a crossover 4% higher
    cell = pm.linear_view(params, 21, 0.6, 3, n, values=(r1, c1, c2, r3, c3))
    assert cell["pm_deg"] - margin > 3.0 and cell["fc_hz"] * 2 * math.pi / w0 - 1 > 0.03


def test_each_load_goes_on_its_own_node():
    """R3 of 13.4 kohm: a load on vtune moves the R3-C3 pole, one on the pump's node the C1 pole; the
    two swapped give another margin, and each load alone moves the margin its own way."""
    params = synthetic(kvco=100e6, up_scale=1.0, dn_scale=1.0)
    params["loads"] = _flat_loads(0.2e-12, 0.45e-12, 0.05e-12)
    lv = pm.linear_view(params, 21, 0.6, 3, 24.3)
    icp = lv["icp_a"]
    r1, c1, c2, r3, c3 = VALUES
    right = ld.crossover_and_margin(icp, 100e6, 24.3, (r1, c1 + 0.2e-12, c2, r3, c3 + 0.5e-12))
    swapped = ld.crossover_and_margin(icp, 100e6, 24.3, (r1, c1 + 0.5e-12, c2, r3, c3 + 0.2e-12))
    assert lv["fc_hz"] == pytest.approx(right[0], rel=1e-6, abs=0)
    assert lv["pm_deg"] == pytest.approx(right[1], abs=1e-6)
    assert abs(swapped[1] - right[1]) > 0.2
    cell = pm.linear_view(params, 21, 0.6, 3, 24.3, values=VALUES)["pm_deg"]
    only_vt = ld.crossover_and_margin(icp, 100e6, 24.3, (r1, c1, c2, r3, c3 + 0.5e-12))[1]
    assert cell - only_vt > 1.0 and only_vt > right[1]       # the vtune load costs margin, the pump's a little more


def test_the_time_domain_filter_holds_the_loads():
    """With the pump and VCO off (pd) the three nodes share their charge: every node ends at
    (C1' v1 + C2 v2 + C3' v3) / (C1' + C2 + C3'), C1' = C1 + c_in, C3' = C3 + c_vtune. With the preset
    on, the three nodes relax to vmid through the preset's path into v1 (test_the_preset_*)."""
    params = synthetic()
    params["filter"] = dict(zip(("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"), (10e3, 1e-12, 2e-12, 10e3, 1e-12)))
    params["loads"] = _flat_loads(0.2e-12, 0.25e-12, 0.05e-12)
    m = pm.LoopModel(params, vtune0=(1.0, 0.5, 0.6))
    m.set_codes(21, 16, 3, 0, 1)
    m.run(300)                                             # 2 us against time constants of tens of ns
    shared = (1.2e-12 * 1.0 + 2e-12 * 0.5 + 1.3e-12 * 0.6) / 4.5e-12
    assert np.allclose(m.sf[[pm.SF_X0, pm.SF_X1, pm.SF_X2]], shared, rtol=0, atol=1e-9)
    # the cell alone would end at 0.65 V, the loads swapped at 0.671 V
    assert abs(shared - 0.65) > 0.01 and abs(shared - (1.3 * 1.0 + 2 * 0.5 + 1.2 * 0.6) / 4.5) > 0.008
    m = pm.LoopModel(params, vtune0=(0.6, 0.6, 0.7))
    assert m.cfg[pm.CF_TAU3] == pytest.approx(10e3 * 1.3e-12, rel=1e-12, abs=0)


def _preset_expm(values, r_p, vmid, x0, t):
    """The preset network (v1 tied to vmid through r_p) by the matrix exponential, independently of the
    model's modal form."""
    from scipy.linalg import expm
    r1, c1, c2, r3, c3 = values
    g1, g3, gp = 1 / r1, 1 / r3, 1 / r_p
    a = -np.array([[g1 + g3 + gp, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]]) / np.array([c1, c2, c3])[:, None]
    return np.array([vmid + expm(a * tt) @ (np.asarray(x0) - vmid) for tt in np.atleast_1d(t)])


def test_the_preset_ties_the_filter_to_vmid_through_its_path():
    """Known answer: the model's preset against the matrix exponential of the network with the path
    r_vmid + r_switch into v1; from 0 V the slow mode is about (R_p + R1) C2; with the path 100 times
    smaller the nodes settle far sooner (the former ideal tie)."""
    params = synthetic()
    params["filter"] = dict(zip(("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"), (10e3, 1e-12, 100e-12, 10e3, 1e-12)))
    params["loads"] = _flat_loads(0.2e-12, 0.25e-12, 0.05e-12)
    params["preset"] = {"r_vmid_ohm": 500.0, "r_switch_ohm": 4500.0}
    m = pm.LoopModel(params, vtune0=0.0)
    m.set_codes(21, 16, 3, 1, 0)
    r = m.run(400)
    loaded = (10e3, 1.2e-12, 100e-12, 10e3, 1.3e-12)
    want = _preset_expm(loaded, 5000.0, 0.6, [0.0, 0.0, 0.0], r["ref_time_s"])
    assert np.allclose(r["vtune_v"], want[:, 2], rtol=0, atol=1e-9)
    assert np.allclose(m.sf[[pm.SF_X0, pm.SF_X1, pm.SF_X2]], want[-1], rtol=0, atol=1e-9)
    # the slow mode: (R_p + R1) C2 = 1.5 us within 2 %; a factor of 2 in the path moves it by 1/3
    assert m.preset_tau_s == pytest.approx(15e3 * 100e-12, rel=0.02)
    assert m.filter.preset_tau(10000.0) == pytest.approx(20e3 * 100e-12, rel=0.02)
    # C2's current flows through the path: after 1 us vtune (with v1) is still
    # vmid R_p / (R_p + R1) exp(-1 / 1.5) ~ 0.103 V low
    k = int(round(1e-6 * 150e6)) - 1
    assert 0.6 - r["vtune_v"][k] == pytest.approx(0.6 * 5 / 15 * math.exp(-1 / 1.5), rel=0.05)
    params["preset"] = {"r_vmid_ohm": 5.0, "r_switch_ohm": 45.0}
    m = pm.LoopModel(params, vtune0=0.0)
    m.set_codes(21, 16, 3, 1, 0)
    assert 0.6 - m.run(150)["vtune_v"][-1] < 0.6 * 0.05 / 10.05 * math.exp(-1 / 1.51) * 1.05


def test_the_preset_path_from_another_measurement_replaces_the_corners():
    params = synthetic()
    m = pm.LoopModel(params, vtune0=0.0)
    tau = m.preset_tau_s
    m.set_preset_path({"r_vmid_ohm": 475.0, "r_switch_ohm": 4600.0})
    r1 = m.filter.r1
    assert m.preset_r_ohm == 5075.0
    assert m.preset_tau_s / tau == pytest.approx((5075.0 + r1) / (2775.0 + r1), rel=0.03)
    with pytest.raises(ValueError):
        m.set_preset_path({"r_vmid_ohm": 475.0})


@pytest.mark.parametrize("damage", [
    lambda d: d["preset"].pop("r_switch_ohm"),
    lambda d: d["preset"].__setitem__("r_extra_ohm", 1.0),
    lambda d: d["preset"].__setitem__("r_vmid_ohm", -475.0),
    lambda d: d["preset"].__setitem__("r_vmid_ohm", 0.0),
    lambda d: d["preset"].__setitem__("r_switch_ohm", float("nan")),
    lambda d: d["preset"].__setitem__("r_switch_ohm", "2.3k"),
    lambda d: d["preset"].__setitem__("r_switch_ohm", True),
    lambda d: d["preset"].__setitem__("r_switch_ohm", 2.3e9),
    lambda d: d.__setitem__("preset", 2775.0)])
def test_a_garbled_preset_section_fails(damage):
    d = synthetic()
    damage(d)
    with pytest.raises(ValueError, match="preset"):
        pm.Params(d)


def test_a_run_without_the_preset_section_refuses_the_preset():
    d = synthetic()
    d.pop("preset")
    m = pm.LoopModel(d, vtune0=0.6)               # a run without the preset still runs
    m.set_codes(21, 16, 3, 0, 0)
    m.run(10)
    with pytest.raises(ValueError, match="no preset section"):
        m.set_codes(21, 16, 3, 1, 0)


def test_a_run_takes_its_loads_at_its_start_vtune():
    params = synthetic()
    r1, c1, c2, r3, c3 = VALUES
    m = pm.LoopModel(params, vtune0=0.525)                  # halfway between 0.45 and 0.6
    assert m.load_vtune == 0.525
    assert m.filter.c3 == pytest.approx(c3 + 383e-15 + 22e-15, rel=1e-12, abs=0)
    assert m.filter.c1 == pytest.approx(c1 + 142e-15, rel=1e-12, abs=0)
    assert m.filter.c2 == c2 and m.filter.r1 == r1 and m.filter.r3 == r3
    assert m.cfg[pm.CF_TAU3] == pytest.approx(r3 * m.filter.c3, rel=1e-12, abs=0)
    # the vtune node of three voltages; a start outside the drift window (a cold start) takes vmid's
    assert pm.LoopModel(params, vtune0=(0.45, 0.58, 0.75)).load_vtune == 0.75
    cold = pm.LoopModel(params, vtune0=0.0)
    assert cold.load_vtune == 0.6 and cold.filter.c3 == pytest.approx(c3 + 386e-15, rel=1e-12, abs=0)
    assert pm.LoopModel(params).load_vtune == 0.6
    # the end values hold beyond the measured points; the cell's own filter stays as it was
    loads = pm.Params(params).loads
    assert loads.at(0.95) == loads.at(0.9) and loads.at(0.1) == loads.at(0.3)
    assert loads.at(0.75) == pytest.approx((116e-15, 354e-15), rel=1e-12, abs=0)
    assert pm.Params(params).filter.values() == VALUES


def test_missing_or_garbled_loads_raise():
    for damage in (lambda d: d.pop("loads"),
                   lambda d: d["loads"].pop("c_in_f"),
                   lambda d: d["loads"].__setitem__("c_extra_f", [1e-15] * 5),
                   lambda d: d["loads"]["c_vco_f"].pop(),                              # one point short
                   lambda d: d["loads"]["c_vco_f"].__setitem__(2, -364e-15),
                   lambda d: d["loads"]["c_in_f"].__setitem__(0, float("nan")),
                   lambda d: d["loads"].__setitem__("c_vco_f", [453.0, 402.0, 364.0, 332.0, 302.0]),   # fF, not F
                   lambda d: d["loads"].__setitem__("vtune_v", [0.3, 0.6, 0.45, 0.75, 0.9]),
                   lambda d: d["loads"].__setitem__("vtune_v", [0.6]) or d["loads"].update(
                       c_vco_f=[364e-15], c_vtune_f=[22e-15], c_in_f=[115e-15]),
                   lambda d: d["loads"].__setitem__("band", 40),
                   lambda d: d["loads"].__setitem__("band", 8.0),
                   lambda d: d["loads"].__setitem__("c_vtune_f", "22f")):
        d = synthetic()
        damage(d)
        with pytest.raises(ValueError):
            pm.LoopModel(d)
    with pytest.raises(ValueError):
        pm.Params(synthetic()).loads.at(float("nan"))
