"""Tests of the jitter estimate (model/noise.py), its bench part (model/bench.py jitter_figures) and its
plot (tools/plot_noise.py), on the synthetic parameters of tests/test_model.py and noise dicts made
here (no simulation)."""
import copy
import json
import math
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import bench  # noqa: E402
import noise  # noqa: E402
import pll_model as pm  # noqa: E402
from test_model import synthetic  # noqa: E402
from test_model_charge_table import with_table  # noqa: E402

FREF, F_OUT = 150e6, 3.6e9


def vco_dict(f_osc=3.6e9, c2=12.6):
    """A VCO noise dict of the interface's form: L(1 MHz) about -112 dBc/Hz, flicker corner 100 kHz."""
    share = {"vco.pair": 0.5, "vco.tail": 0.2, "vco.varactor": 0.1, "vco.banks": 0.1, "vco.coil": 0.1}
    ph = np.linspace(0, 2 * np.pi, 48, endpoint=False)
    return {"f_osc_hz": f_osc, "isf": {"phase": ph.tolist(), "gamma": np.sin(ph).tolist(), "rms": 0.7071, "dc": 0.01},
            "sources": {k: {"c2": c2 * v, "c3": 0.0 if k == "vco.coil" else c2 * v * 1e5} for k, v in share.items()},
            "kvbtail_hz_per_v": 50e6, "kvdda_hz_per_v": -90e6, "vtune_load_f": 0.35e-12, "seconds": 1.0}


def classes(f, window, band, corner=10e6, flicker=1e6):
    """The on state's parts of one group: WINDOW white flat, BAND white with one pole at CORNER, and the
    flicker of both (corner FLICKER)."""
    f = np.asarray(f, float)
    b = band / (1 + (f / corner) ** 2)
    return {"window": np.full(f.size, window).tolist(), "band": b.tolist(),
            "flicker": ((window + band) * flicker / f).tolist()}


def currents(delta, icp=100e-6, both=0.0):
    return {"i_up": icp * (1 + delta / 2), "i_dn": icp * (1 - delta / 2), "i_both": both * icp}


def loop_dict(freq, div=30e-15, pfd=50e-15, samples=(0.01, -0.02, 0.005)):
    f = np.asarray(freq, float)
    cp, bias = classes(f, 1.0e-23, 1.8e-23), classes(f, 0.0, 0.8e-23)
    on = {k: np.sum([c[p] for p in ("window", "band", "flicker")], axis=0).tolist() for k, c in (("cp", cp), ("bias", bias))}
    off = 1e-27 * (1 + 1e5 / f)
    return {"freq_hz": f.tolist(), "pump_on": on, "pump_on_classes": {"cp": cp, "bias": bias},
            "pump_off": {"cp": off.tolist(), "bias": off.tolist()},
            "lpf_vtune": {"lpf": (2e-16 / (1 + (f / 5e6) ** 2)).tolist()},
            "vbtail": {"bias": (4e-16 * (1 + 1e5 / f)).tolist()},
            "vtune_load_f": 25e-15, "cpout_load_f": 0.2e-12,
            "pump_mismatch": {"levels_v": [0.54, 0.48, 0.67],
                              "nominal": [currents(0.003, both=0.003), currents(0.01), currents(-0.01)],
                              "samples": {str(k + 1): [currents(v, both=v), currents(v / 2), currents(-v / 3)]
                                          for k, v in enumerate(samples)}},
            "div_jitter_s": div, "pfd_jitter_s": pfd, "seconds": 1.0}


@pytest.fixture(scope="module")
def base():
    params = with_table(synthetic())               # the estimate's modulator share runs on the charge table
    op = noise.operating_point(params)
    f = noise.freq_grid()
    duty = noise.locked_duty(params)
    x = noise.mash_time_error()
    mash = noise.mash_psd(FREF, op["f_out_hz"], f, x=x)
    mod = noise.modulator_psd(params, f)
    return {"params": params, "op": op, "f": f, "duty": duty, "mash": mash, "mod": mod, "x": x}


def nominal_copies(mod, loop):
    """MOD (the nominal run's modulator_psd) under each of LOOP's mismatch samples' names and scales
    (sample_scales): a stand-in for the samples' runs in the tests of the other sources, whose shares all
    equal the nominal's; {} for a loop whose samples are garbled (combine refuses the loop itself)."""
    try:
        scales = noise.sample_scales(loop["pump_mismatch"])
    except (KeyError, TypeError, AttributeError, noise.NoiseError):
        return {}
    return {name: dict(mod, scale=list(sc["scale"])) for name, sc in scales.items()}


def combine(base, vco=None, loop=None, **kw):
    loop = loop_dict(base["f"]) if loop is None else loop
    kw.setdefault("duty", base["duty"])
    kw.setdefault("mash_noise", base["mod"])
    kw.setdefault("mismatch_noise", nominal_copies(kw["mash_noise"], loop))
    kw.setdefault("linear_noise", base["mash"])
    return noise.combine(base["params"], vco_dict() if vco is None else vco, loop, op=base["op"],
                         freq=base["f"], **kw)


def mismatch_loop(f, deltas, nominal=0.0):
    """loop_dict(f) with one level, 0.54 V, the nominal's mismatch NOMINAL and sample k's DELTAS[k - 1]."""
    d = loop_dict(f)
    d["pump_mismatch"] = {"levels_v": [0.54], "nominal": [currents(nominal)],
                          "samples": {str(k + 1): [currents(v)] for k, v in enumerate(deltas)}}
    return d


def loaded(base, loop=None, vco=None):
    """The test's operating point with the loads of LOOP and VCO (loop_dict's and vco_dict's by default)."""
    loop = loop_dict(base["f"]) if loop is None else loop
    vco = vco_dict() if vco is None else vco
    return noise.loaded_op(base["op"], loop["cpout_load_f"], loop["vtune_load_f"] + vco["vtune_load_f"])


def at(f, x):
    return int(np.argmin(np.abs(np.log(f / x))))


# -------------------------------------------------------------------------------- grid and integral

def test_grid_holds_the_band_ends_and_a_hundred_points_a_decade():
    f = noise.freq_grid()
    assert f[0] == 10e3 and f[-1] == pytest.approx(100e6) and 75e6 in f
    assert np.count_nonzero((f >= 1e5) & (f < 1e6)) == 100
    assert np.count_nonzero((f >= 10e3) & (f <= 75e6)) == 389


def test_white_spectrum_integral_and_jitter_by_hand():
    f = noise.freq_grid()
    s0 = 1e-14                                           # rad^2/Hz, flat
    by_hand = math.sqrt(s0 * (75e6 - 10e3)) / (2 * math.pi * F_OUT)
    assert noise.jitter_s(f, np.full(f.size, s0), F_OUT) == pytest.approx(by_hand, rel=1e-9)
    assert by_hand * 1e12 == pytest.approx(0.03828, rel=1e-3)  # sqrt(7.499e-7) rad / (2 pi 3.6 GHz)
    # twice the spectrum is sqrt(2) times the jitter; L = S_phi / 2 integrated twice gives the same
    assert noise.jitter_s(f, np.full(f.size, 2 * s0), F_OUT) == pytest.approx(math.sqrt(2) * by_hand, rel=1e-9)
    # only the band counts: power outside it changes nothing
    s = np.where((f < 10e3) | (f > 75e6), 1.0, s0)
    assert noise.jitter_s(f, s, F_OUT) == pytest.approx(by_hand, rel=1e-9)


def test_power_law_spectra_integrate_exactly():
    f = noise.freq_grid()
    for c, p, exact in ((10.0, 2, 10.0 * (1 / 10e3 - 1 / 75e6)), (1e6, 3, 1e6 / 2 * (1 / 10e3 ** 2 - 1 / 75e6 ** 2))):
        assert noise.integrate(f, c / f ** p) == pytest.approx(exact, rel=1e-9)
    # a spectrum with zeros: linear in f where it touches zero
    s = np.where(f < 1e6, 0.0, 1e-14)
    assert noise.integrate(f, s) == pytest.approx(1e-14 * (75e6 - 1e6), rel=0.01)
    # a smooth loop-shaped spectrum against a fine trapezoid
    g = np.logspace(4, np.log10(75e6), 200001)
    shape = lambda x: 1e-10 / (1 + (x / 1.5e6) ** 4) + 1e-15
    fine = float(np.sum(0.5 * (shape(g[1:]) + shape(g[:-1])) * np.diff(g)))
    assert noise.integrate(f, shape(f)) == pytest.approx(fine, rel=1e-4)


def test_integral_needs_the_band_ends_on_the_grid_and_a_clean_spectrum():
    f = noise.freq_grid()
    g = f[f != 75e6]
    with pytest.raises(noise.NoiseError):
        noise.integrate(g, np.ones(g.size))
    for bad in (-1.0, math.nan):
        s = np.ones(f.size)
        s[50] = bad
        with pytest.raises(noise.NoiseError):
            noise.integrate(f, s)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.ones(f.size - 1))


# ----------------------------------------------------------------------------------------- transfer

def test_vco_source_is_high_passed_and_the_pump_low_passed(base):
    r = combine(base)
    f, fc = base["f"], base["op"]["fc_hz"]
    hi, lo = at(f, 10 * fc), at(f, fc / 100)
    c = vco_dict()["sources"]["vco.pair"]
    own = c["c2"] / f ** 2 + c["c3"] / f ** 3
    vco = np.asarray(r["sources"]["vco_pair"])
    assert vco[hi] == pytest.approx(own[hi], rel=0.05)
    assert vco[lo] < 1e-3 * own[lo]
    # the pump: S_i (2 pi N / Icp)^2 in the band, far below it above; S_i the window devices' white
    # noise times the duty d, the band-limited devices' and every flicker times d^2
    loop = loop_dict(f)
    d = r["duty"]["duty"]
    c = {k: np.asarray(v) for k, v in loop["pump_on_classes"]["cp"].items()}
    s_i = d * c["window"] + d ** 2 * (c["band"] + c["flicker"]) + (1 - d) * np.asarray(loop["pump_off"]["cp"])
    own = s_i * (2 * math.pi * 24.0 / base["op"]["icp_a"]) ** 2
    pump = np.asarray(r["sources"]["pump_cp"])
    assert pump[lo] == pytest.approx(own[lo], rel=0.05)
    assert pump[hi] < 0.1 * own[hi]
    _, hp, lp = noise.transfer(loaded(base), f)
    assert np.all(hp[f < fc / 10] < 0.05) and np.all(lp[f > 20 * fc] < 0.05)


def test_vbtail_and_filter_voltages_turn_into_frequency_noise(base):
    r = combine(base)
    f = base["f"]
    hi = at(f, 30 * base["op"]["fc_hz"])
    loop = loop_dict(f)
    _, hp, _ = noise.transfer(loaded(base), f)
    vb = 50e6 ** 2 * np.asarray(loop["vbtail"]["bias"]) / f ** 2 * hp
    assert r["sources"]["vbtail_bias"][hi] == pytest.approx(vb[hi], rel=1e-9)
    lpf = base["op"]["kvco_hz_per_v"] ** 2 * np.asarray(loop["lpf_vtune"]["lpf"]) / f ** 2 * hp
    assert r["sources"]["lpf"][hi] == pytest.approx(lpf[hi], rel=1e-9)


# --------------------------------------------------------------------------------------------- MASH

def test_mash_phase_noise_has_the_textbook_third_order_shape(base):
    """One-sided S_phi of the divider's phase in rad of the VCO (2 pi a cycle) = (2 pi f_out)^2 S_te;
    the textbook L(f) = (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^4 is its single sideband S_phi / 2."""
    f = base["f"]
    s_phi = (2 * math.pi * base["op"]["f_out_hz"]) ** 2 * base["mash"]["s_te"]
    book = (2 * math.pi) ** 2 / (12 * FREF) * (2 * np.sin(np.pi * f / FREF)) ** 4
    dec = (f >= 1e6) & (f <= 10e6)
    diff = 10 * np.log10(s_phi[dec] / 2 / book[dec])
    assert np.all(np.abs(diff) < 1.0)
    assert abs(10 * np.log10(np.mean(s_phi[dec] / 2 / book[dec]))) < 0.2
    # the one-sided S_phi itself is 3 dB above: a factor 2 is caught
    assert np.all(10 * np.log10(s_phi[dec] / book[dec]) > 2.0)
    # mirrored above f_ref / 2 (the detector's samples repeat with f_ref)
    k = at(f, 90e6)
    assert base["mash"]["s_te"][k] == pytest.approx(np.interp(FREF - f[k], f, base["mash"]["s_te"]), rel=0.1)


def test_mash_time_error_of_a_known_sequence():
    """The divider's periods from reset are 24 + dn[k-2]: the fb error is the running sum of the ratio
    minus k times the mean ratio, and for a sequence from mash.py it stays within a few VCO cycles."""
    import mash
    x = noise.mash_time_error(24, 314573, 20, n=1000, skip=0)
    r = mash.divide_ratios(24, 314573, 20, 1000)
    k = np.arange(1, 1001)
    assert np.allclose(x, np.cumsum(r) - k * (24 + 314573 / 2 ** 20), rtol=0, atol=1e-9)
    assert np.max(np.abs(noise.mash_time_error(24, 314573, 20, n=100000))) < 4
    # a zero fraction gives no error at all
    assert np.all(noise.mash_time_error(24, 0, 20, n=1000) == 0)


def test_welch_of_white_noise_and_a_sine():
    rng = np.random.default_rng(7)
    x = rng.normal(0, 0.3, 2 ** 18)
    fb, s = noise.welch_psd(x, FREF, 2 ** 12)
    assert np.mean(s[10:-10]) == pytest.approx(2 * 0.3 ** 2 / FREF, rel=0.02)
    n = np.arange(2 ** 18)
    fb, s = noise.welch_psd(0.5 * np.sin(2 * np.pi * 0.1234 * n), FREF, 2 ** 12)
    assert np.sum(s) * (fb[1] - fb[0]) == pytest.approx(0.5 ** 2 / 2, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.welch_psd(x[:100], FREF, 2 ** 12)


# --------------------------------------------------------------------------------------------- duty

def test_duty_arithmetic():
    d = noise.duty_from(200e-12, 150e-12, FREF)
    assert d["duty"] == pytest.approx(350e-12 * FREF, rel=1e-12) and d["duty"] == pytest.approx(0.0525)
    for bad in ((-1e-12, 150e-12, FREF), (200e-12, math.nan, FREF), (5e-9, 3e-9, FREF)):
        with pytest.raises(noise.NoiseError):
            noise.duty_from(*bad)


def test_duty_of_the_model_locked_run(base):
    d = base["duty"]
    overlap = synthetic()["pump"]["overlap_s"]
    assert d["overlap_s"] == overlap
    assert d["duty"] == pytest.approx((overlap + d["mean_abs_e_s"]) * FREF, rel=1e-12)
    # the MASH moves the detector's pairs by its fb time error, sqrt(6/12) VCO cycles rms (the loop,
    # a hundredth of f_ref wide, leaves it): 194 ps at 24.3 f_ref
    assert d["n"] == pytest.approx(24 + 314573 / 2 ** 20)
    assert d["e_rms_s"] == pytest.approx(math.sqrt(0.5) / (d["n"] * FREF), rel=0.1)
    assert 100e-12 < d["mean_abs_e_s"] < 200e-12
    # every pair counted once: the mean is the loop's static offset, as with no fraction at all
    still = noise.locked_duty(synthetic(), frac=0)
    assert still["mean_abs_e_s"] == pytest.approx(abs(still["e_mean_s"])) and still["e_rms_s"] < 30e-12
    assert abs(d["e_mean_s"] - still["e_mean_s"]) < 10e-12


def _pump_i(loop, name, d, k):
    c = {p: np.asarray(v)[k] for p, v in loop["pump_on_classes"][name].items()}
    return d * c["window"] + d ** 2 * (c["band"] + c["flicker"]) + (1 - d) * np.asarray(loop["pump_off"][name])[k]


def test_pump_noise_follows_the_duty_on_and_off_in_both_orders(base):
    f = base["f"]
    d1, d2 = dict(base["duty"], mean_abs_e_s=0.0), dict(base["duty"], mean_abs_e_s=1e-9)
    r1, r2 = combine(base, duty=d1), combine(base, duty=d2)
    loop = loop_dict(f)
    k = at(f, 100e3)
    a1, a2 = r1["duty"]["duty"], r2["duty"]["duty"]
    ratio = r2["sources"]["pump_cp"][k] / r1["sources"]["pump_cp"][k]
    assert ratio == pytest.approx(_pump_i(loop, "cp", a2, k) / _pump_i(loop, "cp", a1, k), rel=1e-9)
    assert r2["pump_weights"] == {"window": a2, "band": a2 ** 2, "flicker": a2 ** 2}
    # the parts' shares add up to the pump's
    parts = r2["pump_parts_ps"]
    assert math.hypot(*[parts[f"cp.{p}"] for p in ("window", "band", "flicker", "off")]) == \
        pytest.approx(r2["budget_ps"]["pump_cp"], rel=1e-3)     # the power law between points is not linear in S
    # on and off swapped give another answer
    swapped = loop_dict(f)
    swapped["pump_on"], swapped["pump_off"] = swapped["pump_off"], swapped["pump_on"]
    swapped["pump_on_classes"]["cp"] = {p: (np.asarray(v) * 0 + np.asarray(loop["pump_off"]["cp"]) / 3).tolist()
                                        for p, v in loop["pump_on_classes"]["cp"].items()}
    swapped["pump_on_classes"]["bias"] = {p: (np.asarray(v) * 0 + np.asarray(loop["pump_off"]["bias"]) / 3).tolist()
                                          for p, v in loop["pump_on_classes"]["bias"].items()}
    r3 = combine(base, loop=swapped, duty=d1)
    assert r3["sources"]["pump_cp"][k] > 2 * r1["sources"]["pump_cp"][k]


def test_a_white_source_of_known_band_through_the_window(base):
    """The weighting against a gated noise made here: a white source over the whole period (a device that
    conducts only in the window) passes d of its power to the loop band, one band-limited far below
    the reference rate (frozen over the window) d^2; the two classes swapped are a factor 1/d apart."""
    rng = np.random.default_rng(11)
    per, on = 64, 4                                   # samples a reference period; the window's share 1/16
    d = on / per
    n = per * 2 ** 16
    gate = (np.arange(n) % per < on).astype(float)
    white = rng.normal(0, 1, n)
    alpha = 2 * np.pi / (per * 50)                    # one pole at f_ref / 50
    from scipy.signal import lfilter
    slow = lfilter([alpha], [1, alpha - 1], rng.normal(0, 1, n))

    def baseband(x, top):                             # the PSD's sum over (0, top), by Welch at the fine rate
        fb, s = noise.welch_psd(x, per * FREF, 2 ** 14)
        return float(np.sum(s[(fb > 0) & (fb < top)]))
    # the loop sees offsets up to f_ref / 2; the slow source's own band ends far below that
    w_white = baseband(gate * white, FREF / 2) / baseband(white, FREF / 2)
    w_slow = baseband(gate * slow, FREF / 20) / baseband(slow, FREF / 20)
    assert w_white == pytest.approx(noise.gate_weight("window", d), rel=0.05)
    assert w_slow == pytest.approx(noise.gate_weight("band", d), rel=0.05)
    assert noise.gate_weight("flicker", d) == noise.gate_weight("band", d)
    # the classes swapped would be wrong by 1/d (16): the test above would catch it
    assert noise.gate_weight("window", d) / noise.gate_weight("band", d) == pytest.approx(1 / d)
    with pytest.raises(noise.NoiseError):
        noise.gate_weight("white", d)
    # and combine() weights the classes so: the window's white d, the band-limited white d^2 (at 5 MHz,
    # where the white parts outweigh the flicker)
    f = base["f"]
    k = at(f, 5e6)
    loop = loop_dict(f)
    r = combine(base, loop=loop)
    dd = r["duty"]["duty"]
    gain = (2 * math.pi * 24.0 / base["op"]["icp_a"]) ** 2 * noise.transfer(loaded(base), f)[2][k]
    cls = loop["pump_on_classes"]["cp"]
    want = dd * cls["window"][k] + dd ** 2 * (cls["band"][k] + cls["flicker"][k]) + (1 - dd) * loop["pump_off"]["cp"][k]
    assert r["sources"]["pump_cp"][k] == pytest.approx(want * gain, rel=1e-9)
    # the weights of the two classes swapped give an answer that the line above refuses
    swapped = dd ** 2 * cls["window"][k] + dd * (cls["band"][k] + cls["flicker"][k]) + (1 - dd) * loop["pump_off"]["cp"][k]
    assert swapped / want > 1.5


# ------------------------------------------------------------------------- the modulator in lock

N_BENCH = 24 + 314573 / 2 ** 20


def run_point(params, f):
    """The linear loop's LP at the model run's own point (pick_preset's band and vtune at N_BENCH, that
    band's code, the pump's DC currents (i_up + i_dn)/2 as the gain, the filter loaded at that vtune) on
    the offsets f; and the preset and code."""
    import loop_design as ld
    import logic_twin
    p = pm.as_params(params)
    pre = pm.pick_preset(p, N_BENCH)
    code = logic_twin.ICP_TABLE[pre["band"]]
    lv = pm.linear_view(p, pre["band"], pre["vtune"], code, N_BENCH)
    op = {"icp_a": lv["icp_a"], "kvco_hz_per_v": lv["kvco_hz_per_v"], "n": N_BENCH,
          "filter": list(ld.with_loads(p.filter.values(), *p.loads.at(pre["vtune"])))}
    return noise.transfer(op, f)[2], pre, code


def linear_mash_share(params, f):
    """The MASH's share (ps) through the linear loop at the model run's own point (run_point); its S_te,
    the preset and code."""
    lp, pre, code = run_point(params, f)
    f_out = N_BENCH * FREF
    s_te = noise.mash_psd(FREF, f_out, f)["s_te"] * lp
    return noise.jitter_s(f, (2 * math.pi * F_OUT) ** 2 * s_te, F_OUT) * 1e12, s_te, pre, code


def fold_share(params, f, x, delta, iterations=50):
    """The linear fold theory's share (ps) of a pump whose up and down currents are I (1 +- DELTA / 2) on a
    charge table of its own pulses: a pair at pin offset dt (ref - fb) gives I (delta t_ov - dt +
    delta |dt| / 2), so the part not linear in dt, (delta / 2)(|e_k + e0| - mean), is a time error at
    the detector made of the MASH's wander e_k (its fb time error X / f_out, in VCO cycles, less its
    mean), e0 = -delta (t_ov + mean |e + e0| / 2) the mean pair error (a fixed point); through the
    linear loop's LP at the run's point (run_point)."""
    lp, _, _ = run_point(params, f)
    ov = pm.as_params(params).pump.overlap
    e = np.asarray(x, float) / (N_BENCH * FREF)
    e = e - e.mean()
    e0 = 0.0
    for _ in range(iterations):
        e0 = -delta * (ov + float(np.mean(np.abs(e + e0))) / 2)
    a = np.abs(e + e0)
    fb, s = noise.welch_psd(delta / 2 * (a - a.mean()), FREF)
    s_te = noise.on_grid(fb, s, f, FREF) * lp
    return noise.jitter_s(f, (2 * math.pi * F_OUT) ** 2 * s_te, F_OUT) * 1e12


def mod_ps(mod, f):
    return noise.jitter_s(f, (2 * math.pi * F_OUT) ** 2 * mod["s_te"], F_OUT) * 1e12


def straight(params):
    """PARAMS with a pump whose up and down currents are equal (pll_model.matched_pump) and a charge table
    of the model's own pulses: the charge a cycle a straight line, -I dt, through zero."""
    return with_table(pm.matched_pump(params))


def bend(params, ratio, half=25e-12):
    """straight(PARAMS) with the table's slope RATIO times the DC current within +-HALF of zero."""
    flat = pm.matched_pump(params)
    pump = pm.Pump(flat["pump"])

    def extra(code, dt):
        return -(ratio - 1) * 0.5 * sum(pump.currents(float(code), 0.6)) * np.clip(dt, -half, half)
    return with_table(flat, extra=extra)


def test_the_modulator_share_on_a_straight_table_is_the_linear_loop_s():
    """A straight charge table through zero: the model's in-lock share is the MASH's fb time error through
    the linear loop at the run's point (0.165 ps there), within 5 % (seen: 0.168 against 0.165), and its
    spectrum within 1 dB of the linear one from 3 to 30 MHz, where the share lies; a factor 2 in power
    (0.41 in the share) is refused."""
    f = noise.freq_grid()
    params = straight(synthetic())
    linear, s_lin, pre, code = linear_mash_share(params, f)
    mod = noise.modulator_psd(params, f)
    assert (mod["band"], mod["icp"], mod["vtune_v"]) == (pre["band"], code, pre["vtune"])
    assert mod["cycles"] == 2 ** 20 and mod["settle"] == 2 ** 14 and mod["segment"] == 2 ** 16
    assert mod["n"] == pytest.approx(N_BENCH, rel=1e-12) and mod["bin_hz"] == pytest.approx(FREF / 2 ** 16)
    assert 0.1 < linear < 0.3
    assert mod_ps(mod, f) == pytest.approx(linear, rel=0.05)
    sel = (f >= 3e6) & (f <= 30e6)
    assert np.all(np.abs(10 * np.log10(mod["s_te"][sel] / s_lin[sel])) < 1.0)
    # mirrored above f_ref / 2
    k = at(f, 90e6)
    assert mod["s_te"][k] == pytest.approx(np.interp(FREF - f[k], f, mod["s_te"]), rel=0.1)


def test_a_table_steep_near_zero_folds_the_modulator_into_a_far_larger_share():
    """The table 2.4 times as steep within +-25 ps of zero as beyond (the far slope the DC current): the
    share is several times the straight table's (seen: 1.92 against 0.168 ps at 2^20 cycles), and a
    milder bend (2.0) gives less than that one."""
    f = noise.freq_grid()
    flat = mod_ps(noise.modulator_psd(straight(synthetic()), f, ncyc=2 ** 18), f)
    steep = mod_ps(noise.modulator_psd(bend(synthetic(), 2.4), f, ncyc=2 ** 18), f)
    mild = mod_ps(noise.modulator_psd(bend(synthetic(), 2.0), f, ncyc=2 ** 18), f)
    assert steep > 5 * flat and flat < mild < steep


def test_the_modulator_share_is_the_estimate_s_mash_source(base):
    """combine's mash source is (2 pi f_out)^2 times the in-lock run's S_te, with no transfer applied (the
    samples' runs stood in by the nominal's, nominal_copies: the nominal is the largest, the first of
    equal ones); the linear MASH is reported beside it, not summed; the synthetic pump's 3.7 % up/down
    mismatch folds the MASH into more than twice the linear share (seen: 0.458 against 0.165 ps)."""
    r = combine(base)
    assert r["mash"]["bound"] == "nominal" and r["mash"]["runs_wall_s"] is None
    w = 2 * math.pi * base["op"]["f_out_hz"]
    assert np.allclose(r["sources"]["mash"], w ** 2 * base["mod"]["s_te"], rtol=1e-12, atol=0)
    assert r["budget_ps"]["mash"] == pytest.approx(mod_ps(base["mod"], base["f"]), rel=1e-9)
    lin = w ** 2 * np.asarray(base["mash"]["s_te"]) * np.asarray(r["lp"])
    assert r["mash_linear"]["ps"] == pytest.approx(noise.jitter_s(base["f"], lin, base["op"]["f_out_hz"]) * 1e12,
                                                   rel=1e-9)
    assert "mash_linear" not in r["budget_ps"] and "mash_fold" not in r["budget_ps"]
    assert r["budget_ps"]["mash"] > 2 * r["mash_linear"]["ps"]
    assert r["mash"]["cycles"] == 2 ** 20 and r["mash"]["band"] == base["mod"]["band"]
    line = noise.modulator_line(r["mash"], r["budget_ps"]["mash"], r["mash_linear"]["ps"])
    assert "1048576 reference edges" in line and "16384 reference periods" in line and "edges 16385 to 1064960" in line
    assert "the largest nominal" in line and "the 4 runs made before" in line


def test_a_missing_or_garbled_charge_table_fails_the_modulator_share(base):
    with pytest.raises(noise.NoiseError, match="charge_table"):
        noise.modulator_psd(synthetic(), base["f"], ncyc=2 ** 17)
    with pytest.raises(noise.NoiseError, match="charge_table"):
        noise.combine(synthetic(), vco_dict(), loop_dict(base["f"]), op=base["op"], duty=base["duty"],
                      linear_noise=base["mash"], freq=base["f"])        # the run made there: no table
    for garble in (lambda t: t["charge_c"][0].__setitem__(9, t["charge_c"][0][7]),     # rises near zero
                   lambda t: t.pop("offset_s"),
                   lambda t: t["charge_c"][1].__setitem__(3, math.nan)):
        params = copy.deepcopy(base["params"])
        garble(params["pump"]["charge_table"])
        with pytest.raises(noise.NoiseError):
            noise.modulator_psd(params, base["f"], ncyc=2 ** 17)
    bad = dict(base["mod"], s_te=base["mod"]["s_te"][:-1])
    with pytest.raises(noise.NoiseError):
        combine(base, mash_noise=bad)


def test_the_mismatch_samples_are_reported_with_the_worst_in_both_orders(base):
    f = base["f"]
    a = combine(base, loop=loop_dict(f, samples=(0.01, -0.03, 0.005)))
    b = combine(base, loop=loop_dict(f, samples=(0.03, -0.01, 0.005)))
    assert a["pump_mismatch"]["worst"] == "seed 2 at 0.540 V" and b["pump_mismatch"]["worst"] == "seed 1 at 0.540 V"
    assert a["pump_mismatch"]["deltas"]["seed 2 at 0.540 V"] == pytest.approx(-0.03, rel=1e-9)
    assert a["pump_mismatch"]["nominal"] == {"0.540 V": pytest.approx(0.003), "0.480 V": pytest.approx(0.01),
                                             "0.670 V": pytest.approx(-0.01)}
    # one run a sample, at the level of its largest |delta| (0.54 V here: v, v / 2, -v / 3 at the three
    # levels), its currents over the nominal's there (currents(0.003)); the worst is among them
    runs = a["mash"]["runs"]
    assert list(runs) == ["nominal", "seed 1 at 0.540 V", "seed 2 at 0.540 V", "seed 3 at 0.540 V"]
    assert runs["seed 2 at 0.540 V"]["scale"] == pytest.approx([(1 - 0.015) / 1.0015, (1 + 0.015) / 0.9985], rel=1e-12)
    assert runs["seed 2 at 0.540 V"]["delta"] == pytest.approx(-0.03, rel=1e-9) and runs["nominal"]["scale"] == [1.0, 1.0]
    assert a["pump_mismatch"]["worst"] in runs


def test_a_mismatched_sample_on_a_straight_table_adds_the_linear_fold(base):
    """A matched pump on a straight table (the nominal) and a sample 4 % up over down (its currents
    1.02 and 0.98 times the nominal's): the sample's run is the nominal's share and the linear fold
    theory's (fold_share) added in power, within 5 % (seen at 2^18 cycles: 0.501 against 0.4955 ps,
    the nominal 0.168); twice the mismatch (0.947 ps) is refused. Its mean pair error is the theory's
    -delta (t_ov + mean |e| / 2), -22.0 ps, within 2 % (seen: 1e-4; the sign swapped or the mismatch
    twice is refused); the sample's run, made in a worker process beside this one's nominal run (two
    jobs), is this process's bit for bit."""
    f = base["f"]
    params = straight(synthetic())
    mm = mismatch_loop(f, (0.04,))["pump_mismatch"]
    scales = noise.sample_scales(mm)
    name = "seed 1 at 0.540 V"
    assert list(scales) == [name] and scales[name]["scale"] == pytest.approx((1.02, 0.98), rel=1e-12)
    runs, wall = noise.modulator_runs(params, scales, f, jobs=2, ncyc=2 ** 18)
    nom, mis = runs["nominal"], runs[name]
    assert mis["delta_run"] == pytest.approx(0.04, rel=1e-9) and nom["delta_run"] == 0.0
    assert mis["scale"] == list(scales[name]["scale"]) and nom["scale"] == [1.0, 1.0] and wall > 0
    fold = fold_share(params, f, base["x"], 0.04)
    want = math.hypot(mod_ps(nom, f), fold)
    assert 0.4 < fold < 0.55 and 0.15 < mod_ps(nom, f) < 0.19
    assert mod_ps(mis, f) == pytest.approx(want, rel=0.05)
    assert mod_ps(mis, f) > 2.5 * mod_ps(nom, f)
    assert abs(math.hypot(mod_ps(nom, f), 2 * fold) / mod_ps(mis, f) - 1) > 0.5
    e0 = -0.04 * (params["pump"]["overlap_s"] + mis["e_abs_mean_s"] / 2)
    assert -23e-12 < e0 < -21e-12
    assert mis["e_mean_s"] == pytest.approx(e0, rel=0.02) and abs(nom["e_mean_s"]) < 1e-14
    again = noise.modulator_psd(params, f, ncyc=2 ** 18, scale=tuple(scales[name]["scale"]))
    assert np.array_equal(again["s_te"], mis["s_te"]) and again["e_mean_s"] == mis["e_mean_s"]


def test_the_share_is_the_largest_run_the_larger_mismatch_in_both_orders(base):
    """On the straight table, samples of +2 % and -6 % in either order: the -6 % sample's run is the
    share (the mash source and budget), above the +2 % one's and the nominal's, and it is the worst of
    pump_mismatch too."""
    f = base["f"]
    params = straight(synthetic())
    op = noise.operating_point(params)
    runs, _ = noise.modulator_runs(params, noise.sample_scales(mismatch_loop(f, (0.02, -0.06))["pump_mismatch"]), f,
                                   ncyc=2 ** 18)
    by_delta = {0.02: runs["seed 1 at 0.540 V"], -0.06: runs["seed 2 at 0.540 V"]}
    w = 2 * math.pi * op["f_out_hz"]
    for order in ((0.02, -0.06), (-0.06, 0.02)):
        names = [f"seed {k + 1} at 0.540 V" for k in range(2)]
        large, small = names[order.index(-0.06)], names[order.index(0.02)]
        r = noise.combine(params, vco_dict(), mismatch_loop(f, order), op=op, duty=base["duty"],
                          mash_noise=runs["nominal"], mismatch_noise={n: by_delta[v] for n, v in zip(names, order)},
                          linear_noise=base["mash"], freq=f)
        assert r["mash"]["bound"] == large and r["pump_mismatch"]["worst"] == large
        assert r["budget_ps"]["mash"] == pytest.approx(mod_ps(by_delta[-0.06], f), rel=1e-9)
        assert r["mash"]["ps"] == r["budget_ps"]["mash"] and r["mash"]["nominal_ps"] == r["mash"]["runs"]["nominal"]["ps"]
        assert r["mash"]["runs"]["nominal"]["ps"] < r["mash"]["runs"][small]["ps"] < r["budget_ps"]["mash"]
        assert np.allclose(r["sources"]["mash"], w ** 2 * by_delta[-0.06]["s_te"], rtol=1e-12, atol=0)
        assert r["mash"]["runs"][large]["e_mean_s"] > 0 > r["mash"]["runs"][small]["e_mean_s"]


def test_the_share_is_the_largest_run_whatever_the_samples_delta_and_order(base):
    """The share is the largest run's, not the largest |delta|'s: runs made here as the nominal's
    spectrum times a factor, the larger factor on either sample and in either order of the samples;
    all below the nominal: the nominal's."""
    f = base["f"]
    mod = base["mod"]
    for order in (("1", "2"), ("2", "1")):
        loop = mismatch_loop(f, (0.01, -0.03))
        loop["pump_mismatch"]["samples"] = {k: loop["pump_mismatch"]["samples"][k] for k in order}
        scales = noise.sample_scales(loop["pump_mismatch"])
        assert list(scales) == [f"seed {k} at 0.540 V" for k in order]
        for big, factors in (("seed 1 at 0.540 V", {"1": 1.5, "2": 1.2}), ("seed 2 at 0.540 V", {"1": 1.2, "2": 1.5}),
                             ("nominal", {"1": 0.8, "2": 0.9})):
            mis = {n: dict(mod, scale=list(sc["scale"]), s_te=np.asarray(mod["s_te"]) * factors[sc["seed"]])
                   for n, sc in scales.items()}
            r = combine(base, loop=loop, mismatch_noise=mis)
            assert r["mash"]["bound"] == big and r["pump_mismatch"]["worst"] == "seed 2 at 0.540 V"
            top = max(list(factors.values()) + [1.0])
            assert r["budget_ps"]["mash"] == pytest.approx(math.sqrt(top) * mod_ps(mod, f), rel=1e-9)


def test_a_garbled_sample_or_run_fails_the_modulator_share(base):
    f = base["f"]
    good = mismatch_loop(f, (0.01, -0.03))["pump_mismatch"]
    for garble in (lambda m: m["samples"]["1"][0].pop("i_dn"),
                   lambda m: m["samples"]["2"][0].__setitem__("i_up", math.nan),
                   lambda m: m["samples"]["2"][0].__setitem__("i_up", math.inf),
                   lambda m: m["samples"]["1"][0].__setitem__("i_dn", 0.0),
                   lambda m: m["nominal"][0].__setitem__("i_up", -1e-4),
                   lambda m: m["samples"]["1"].append(currents(0.0)),          # a level more than levels_v
                   lambda m: m["samples"]["1"][0].__setitem__("i_up", "1e-4")):
        mm = copy.deepcopy(good)
        garble(mm)
        with pytest.raises(noise.NoiseError):
            noise.sample_scales(mm)
        loop = mismatch_loop(f, (0.01, -0.03))
        loop["pump_mismatch"] = mm
        with pytest.raises(noise.NoiseError):
            combine(base, loop=loop)
    # the runs given must be the loop's samples, each made with its own scale and a clean spectrum
    loop = mismatch_loop(f, (0.01, -0.03))
    runs = nominal_copies(base["mod"], loop)
    one, two = "seed 1 at 0.540 V", "seed 2 at 0.540 V"
    for bad in ({one: runs[one]},
                dict(runs, **{"seed 3 at 0.540 V": runs[one]}),
                dict(runs, **{two: dict(runs[two], scale=runs[two]["scale"][::-1])}),     # up and down swapped
                dict(runs, **{two: dict(runs[two], scale=[1.0, 1.0])}),
                dict(runs, **{two: {k: v for k, v in runs[two].items() if k != "scale"}}),
                dict(runs, **{one: dict(runs[one], s_te=np.where(np.arange(f.size) == 9, math.nan, runs[one]["s_te"]))}),
                "not a dict"):
        with pytest.raises(noise.NoiseError):
            combine(base, loop=loop, mismatch_noise=bad)
    for scale in ((math.nan, 1.0), (0.0, 1.0), (1.0, -1.0), (1.0,), "x"):
        with pytest.raises(noise.NoiseError, match="scale"):
            noise.modulator_psd(base["params"], f, ncyc=2 ** 17, scale=scale)
    with pytest.raises(noise.NoiseError, match="jobs"):
        noise.modulator_runs(base["params"], {}, f, jobs=0, ncyc=2 ** 17)


def test_supply_share_follows_the_pushing_at_the_stated_density(base):
    f = base["f"]
    r = combine(base)
    _, hp, _ = noise.transfer(loaded(base), f)
    want = (-90e6) ** 2 * noise.SUPPLY_NOISE_V_RTHZ ** 2 / f ** 2 * hp
    assert np.allclose(r["sources"]["supply_vdda"], want, rtol=1e-12, atol=0)
    vco = vco_dict()
    vco["kvdda_hz_per_v"] = -180e6
    r2 = combine(base, vco=vco)
    assert r2["budget_ps"]["supply_vdda"] == pytest.approx(2 * r["budget_ps"]["supply_vdda"], rel=1e-9)
    assert r["supply"]["density_v_rthz"] == noise.SUPPLY_NOISE_V_RTHZ


def test_the_loop_transfer_holds_the_loads_on_the_filter(base):
    r = combine(base)
    op = r["op"]
    r1, c1, c2, r3, c3 = base["op"]["filter"]
    assert op["filter"] == pytest.approx([r1, c1 + 0.2e-12, c2, r3, c3 + 0.375e-12], rel=1e-12)
    assert op["filter_cell"] == pytest.approx(base["op"]["filter"], rel=1e-12)
    assert op["c_in_load_f"] == 0.2e-12 and op["c_vtune_load_f"] == pytest.approx(0.375e-12)
    # more capacitance at vtune pushes the R3-C3 pole down: less phase margin than the cell alone
    assert op["pm_deg"] < op["pm_deg_cell"]
    bare = noise.loaded_op(base["op"], 0.0, 0.0)
    assert bare["pm_deg"] == pytest.approx(base["op"]["pm_deg"], abs=0.05)
    assert bare["bw_hz"] == pytest.approx(base["op"]["bw_hz"], rel=1e-3)
    with pytest.raises(ValueError):
        noise.loaded_op(base["op"], -1e-15, 0.0)


# ------------------------------------------------------------------------------------------- budget

def test_budget_squares_sum_to_the_total_and_follow_each_source(base):
    r = combine(base)
    assert r["estimate"] == noise.ESTIMATE and "model estimate" in r["estimate"]
    names = {"vco_pair", "vco_tail", "vco_varactor", "vco_banks", "vco_coil", "vbtail_bias", "lpf", "pump_cp",
             "pump_bias", "div", "pfd", "mash", "supply_vdda"}
    assert set(r["budget_ps"]) == names and set(r["sources"]) == names
    assert math.sqrt(sum(v ** 2 for v in r["budget_ps"].values())) == pytest.approx(r["jitter_rms_ps"], rel=1e-9)
    assert np.allclose(np.sum([r["sources"][k] for k in names], axis=0), r["total"], rtol=1e-12)
    assert 0.1 < r["jitter_rms_ps"] < 2
    # div and pfd: unequal values in both orders, each share in proportion to its sigma
    ra = combine(base, loop=loop_dict(base["f"], div=20e-15, pfd=60e-15))
    rb = combine(base, loop=loop_dict(base["f"], div=60e-15, pfd=20e-15))
    assert ra["budget_ps"]["pfd"] == pytest.approx(3 * ra["budget_ps"]["div"], rel=1e-9)
    assert rb["budget_ps"]["div"] == pytest.approx(ra["budget_ps"]["pfd"], rel=1e-9)
    # a white time error in the band goes through at the output's own time: share ~ sigma sqrt(2 B_n / f_ref)
    _, _, lp = noise.transfer(loaded(base), base["f"])
    bn = noise.integrate(base["f"], lp)
    assert ra["budget_ps"]["div"] == pytest.approx(20e-3 * math.sqrt(2 * bn / FREF), rel=1e-9)


# ---------------------------------------------------------------------------------- garbled inputs

def _loop_variants(f):
    good = loop_dict(f)
    out = []
    d = copy.deepcopy(good); del d["pump_off"]; out.append(d)
    d = copy.deepcopy(good); del d["pump_on"]["bias"]; out.append(d)
    d = copy.deepcopy(good); d["lpf_vtune"]["lpf"][7] = -1e-17; out.append(d)
    d = copy.deepcopy(good); d["vbtail"]["bias"][7] = math.nan; out.append(d)
    d = copy.deepcopy(good); d["pump_on"]["cp"] = d["pump_on"]["cp"][:-1]; out.append(d)
    d = copy.deepcopy(good); d["freq_hz"] = list(np.asarray(f) * 1.01); out.append(d)
    d = copy.deepcopy(good); d["div_jitter_s"] = 0.03; out.append(d)       # in ps, not s
    d = copy.deepcopy(good); d["pfd_jitter_s"] = -1e-15; out.append(d)
    d = copy.deepcopy(good); d["pump_off"]["cp"] = [0.0] * len(f); out.append(d)
    d = copy.deepcopy(good); d["pump_on"]["cp"] = ["x"] * len(f); out.append(d)
    d = copy.deepcopy(good); del d["pump_on_classes"]; out.append(d)
    d = copy.deepcopy(good); del d["pump_on_classes"]["cp"]["flicker"]; out.append(d)
    d = copy.deepcopy(good); d["pump_on_classes"]["cp"]["band"] = [0.0] * len(f); out.append(d)   # no longer the sum
    d = copy.deepcopy(good); d["pump_on_classes"]["bias"]["window"][3] = -1e-30; out.append(d)
    d = copy.deepcopy(good); d["vtune_load_f"] = 25.0; out.append(d)                  # in fF, not F
    d = copy.deepcopy(good); d["cpout_load_f"] = -1e-13; out.append(d)
    d = copy.deepcopy(good); del d["pump_mismatch"]; out.append(d)
    d = copy.deepcopy(good); d["pump_mismatch"]["samples"] = {}; out.append(d)
    d = copy.deepcopy(good); d["pump_mismatch"]["samples"]["2"][0]["i_dn"] = -1e-4; out.append(d)
    d = copy.deepcopy(good); del d["pump_mismatch"]["nominal"][1]["i_both"]; out.append(d)
    d = copy.deepcopy(good); d["pump_mismatch"]["samples"]["1"] = d["pump_mismatch"]["samples"]["1"][:2]; out.append(d)
    d = copy.deepcopy(good); del d["pump_mismatch"]["levels_v"]; out.append(d)
    d = copy.deepcopy(good); d["pump_mismatch"]["samples"]["3"][2]["i_up"] = math.inf; out.append(d)
    d = copy.deepcopy(good); del d["pump_mismatch"]["samples"]["3"][1]["i_dn"]; out.append(d)
    return out


def _vco_variants():
    good = vco_dict()
    out = []
    d = copy.deepcopy(good); del d["sources"]["vco.coil"]; out.append(d)
    d = copy.deepcopy(good); del d["kvbtail_hz_per_v"]; out.append(d)
    d = copy.deepcopy(good); d["sources"]["vco.pair"]["c2"] = -1.0; out.append(d)
    d = copy.deepcopy(good); d["sources"]["vco.tail"]["c3"] = math.nan; out.append(d)
    d = copy.deepcopy(good); d["kvbtail_hz_per_v"] = math.inf; out.append(d)
    d = copy.deepcopy(good); d["f_osc_hz"] = 3.2e9; out.append(d)
    d = copy.deepcopy(good); d["isf"]["gamma"] = d["isf"]["gamma"][:-1]; out.append(d)
    d = copy.deepcopy(good); del d["isf"]["rms"]; out.append(d)
    d = copy.deepcopy(good); del d["kvdda_hz_per_v"]; out.append(d)
    d = copy.deepcopy(good); d["kvdda_hz_per_v"] = 0.0; out.append(d)
    d = copy.deepcopy(good); d["vtune_load_f"] = math.nan; out.append(d)
    d = copy.deepcopy(good); d["vtune_load_f"] = 350.0; out.append(d)                 # in fF
    return out


def test_missing_or_garbled_loop_dicts_fail(base):
    for bad in _loop_variants(base["f"]):
        with pytest.raises(noise.NoiseError):
            combine(base, loop=bad)


def test_missing_or_garbled_vco_dicts_fail(base):
    for bad in _vco_variants():
        with pytest.raises(noise.NoiseError):
            combine(base, vco=bad)
    with pytest.raises(noise.NoiseError):
        combine(base, vco=None, loop="not a dict")


# ------------------------------------------------------------------------------- bench and plot

def _fake_modules(monkeypatch, seen):
    def vco_measure(runner, header, netlist, vdd, temp_c, band, fine, vtune, nband, nfine):
        seen["vco"] = dict(temp_c=temp_c, band=band, fine=fine, vtune=vtune, nband=nband, nfine=nfine,
                           jobs=runner.jobs, header=header)
        return vco_dict()

    def loop_measure(runner, header, netlist, vdd, temp_c, icp, vtune, freq_hz, window=None):
        seen["loop"] = dict(icp=icp, vtune=vtune, n=len(freq_hz), window=window)
        return loop_dict(freq_hz, samples=(0.01,))             # one sample: two modulator runs

    monkeypatch.setitem(sys.modules, "vco_noise", types.SimpleNamespace(measure=vco_measure))
    monkeypatch.setitem(sys.modules, "loop_noise", types.SimpleNamespace(measure=loop_measure))


def test_jitter_figures_write_noise_json_and_a_line_a_source(monkeypatch, tmp_path):
    seen = {}
    _fake_modules(monkeypatch, seen)
    monkeypatch.setenv("UVULA_BLOCK_JOBS", "2")
    params = with_table(synthetic())
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    figures, result = bench.jitter_figures(params, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 1.14,
                                           gain_ratio=1.25)
    op = noise.operating_point(params)
    # the loop's detector-and-pump gain: the DC currents times the ratio given
    assert result["op"]["icp_a"] == pytest.approx(1.25 * op["icp_a"]) and result["op"]["icp_dc_a"] == pytest.approx(op["icp_a"])
    assert result["op"]["gain_ratio"] == 1.25
    assert seen["vco"]["band"] == op["band"] and seen["vco"]["vtune"] == op["vtune_v"] and seen["vco"]["jobs"] == 2
    assert (seen["vco"]["nband"], seen["vco"]["nfine"]) == (5, 5) and seen["loop"]["icp"] == op["icp"]
    assert seen["loop"]["n"] == noise.freq_grid().size and seen["vco"]["header"] == (tmp_path / "h.spice").resolve()
    assert seen["loop"]["window"] == (params["bias"]["vtlo_v"], params["bias"]["vthi_v"])
    assert "jitter_mash_fold_ps" not in figures and "jitter_supply_vdda_ps" in figures
    assert list(figures)[0] == "jitter_rms_ps" and "jitter_vco_pair_ps" in figures and "jitter_mash_ps" in figures
    saved = json.loads((tmp_path / "noise.json").read_text())
    assert saved["jitter_rms_ps"] == pytest.approx(figures["jitter_rms_ps"]) and len(saved["total"]) == len(saved["freq_hz"])
    assert saved["seconds"]["modulator_run"] > 0 and saved["mash"]["cycles"] == 2 ** 20
    # the nominal run and the sample's, side by side in UVULA_BLOCK_JOBS processes
    assert list(saved["mash"]["runs"]) == ["nominal", "seed 1 at 0.540 V"] and saved["mash"]["jobs"] == 2
    assert saved["seconds"]["modulator_runs"] > 0
    assert figures["jitter_mash_ps"] == pytest.approx(max(r["ps"] for r in saved["mash"]["runs"].values()), rel=1e-12)
    lines = bench.jitter_lines(result)
    assert lines[0].startswith("# jitter: model estimate") and "the model in lock on the measured charge table" in lines[1]
    assert "seed 1 at 0.540 V (delta +1.00 %" in lines[1] and "the 2 runs" in lines[1]
    # the measurements as made: combined again from the file, the same figures without a simulation
    measured = json.loads((tmp_path / "noise_measured.json").read_text())
    assert sorted(measured) == ["loop", "op", "seconds", "vco"]
    again, _ = bench.jitter_figures(params, None, None, tmp_path / "again", None, gain_ratio=1.25, measured=measured)
    assert again == pytest.approx(figures, rel=1e-9)
    out = tmp_path / "pn.png"
    done = subprocess.run([sys.executable, str(ROOT / "tools/plot_noise.py"), str(tmp_path / "noise.json"), str(out),
                           "a test run"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and out.stat().st_size < 80_000


def test_a_missing_noise_module_fails_the_jitter_loudly(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "vco_noise", None)            # import raises ImportError
    monkeypatch.setitem(sys.modules, "loop_noise", types.SimpleNamespace(measure=None))
    with pytest.raises(noise.NoiseError, match="vco_noise"):
        bench.jitter_figures(synthetic(), tmp_path / "h", tmp_path / "n", tmp_path, 1.14, gain_ratio=1.0)
    assert not (tmp_path / "noise.json").exists()


def test_plot_fails_on_a_garbled_file(tmp_path):
    def run(d):
        (tmp_path / "noise.json").write_text(json.dumps(d))
        return subprocess.run([sys.executable, str(ROOT / "tools/plot_noise.py"), str(tmp_path / "noise.json"),
                               str(tmp_path / "pn.png")], capture_output=True, text=True)
    f = noise.freq_grid()
    good = {"estimate": noise.ESTIMATE, "freq_hz": f.tolist(), "band_hz": [1e4, 7.5e7], "jitter_rms_ps": 0.5,
            "sources": {"a": [1e-12] * f.size, "b": [2e-12] * f.size}, "total": [3e-12] * f.size}
    assert run(good).returncode == 0
    (tmp_path / "pn.png").unlink()
    for change in ({"total": [3e-12] * (f.size - 1)}, {"sources": {"a": [-1e-12] * f.size, "b": [4e-12] * f.size}},
                   {"total": [4e-12] * f.size}, {"jitter_rms_ps": math.nan}):
        done = run(dict(good, **change))
        assert done.returncode != 0 and not (tmp_path / "pn.png").exists()
    bad = dict(good)
    del bad["sources"]
    assert run(bad).returncode != 0
    (tmp_path / "noise.json").unlink()
    assert subprocess.run([sys.executable, str(ROOT / "tools/plot_noise.py"), str(tmp_path / "noise.json"),
                           str(tmp_path / "pn.png")], capture_output=True, text=True).returncode != 0


def _model_mode(monkeypatch, tmp_path, corner, jitter, log=None):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop
    (tmp_path / "model").mkdir(exist_ok=True)
    (tmp_path / "model" / "blocks_log.json").write_text(json.dumps({"seconds": 1.0}))
    (tmp_path / "model" / "model_log.json").write_text(json.dumps({"gain_ratio": 1.2} if log is None else log))
    monkeypatch.setattr(loop, "setup", lambda args: (tmp_path / "h", tmp_path / "n", tmp_path, corner, 1.14))
    def run_model_bench(*a, noise_early=False):
        out = ({}, {"bw_mhz": [1.5, 1.6], "cold_lock_us": 20.0})
        return out + (lambda: {"made": "early"},) if noise_early else out
    monkeypatch.setattr(bench, "run_model_bench", run_model_bench)
    monkeypatch.setattr(bench, "jitter_figures", jitter)
    return loop.main(["loop.py", "model"])


def test_model_mode_prints_the_jitter_at_slow_alone(monkeypatch, tmp_path, capsys):
    mod = {"n": N_BENCH, "band": 27, "fine": 16, "icp": 3, "vtune_v": 0.55, "settle": 16384, "cycles": 2 ** 20,
           "segment": 2 ** 16, "seconds": 3.5, "bound": "seed 3 at 0.526 V", "runs_wall_s": 14.0, "jobs": 2,
           "runs": {"nominal": {"ps": 2.4, "delta_run": -0.007},
                    "seed 3 at 0.526 V": {"ps": 2.5, "delta": 0.0236, "scale": [0.977, 0.959]}}}
    result = {"op": {"n": 24.0, "band": 27, "fine": 8, "vtune_v": 0.54, "icp": 3, "gain_ratio": 1.2},
              "duty": {"duty": 0.066}, "estimate": noise.ESTIMATE, "seconds": {"measurements": 300.0},
              "mash": mod, "budget_ps": {"mash": 2.5}, "mash_linear": {"ps": 0.3}}
    calls = []

    def jitter(*a, **k):
        assert k.get("measured") == {"made": "early"}       # the measurements started beside the block runs
        assert k.get("gain_ratio") == 1.2                    # the model's figures' in-lock slope ratio
        calls.append(a)
        return {"jitter_rms_ps": 0.62, "jitter_vco_pair_ps": 0.3}, result

    assert _model_mode(monkeypatch, tmp_path, "slow", jitter) == 0
    out = capsys.readouterr().out
    assert "jitter_rms_ps = 0.62\n" in out and "jitter_vco_pair_ps = 0.3\n" in out and len(calls) == 1
    assert out.index("cold_lock_us = 20") < out.index("jitter_rms_ps") and "model estimate" in out
    assert "# jitter, modulator: the model in lock" in out and "2.5 ps over 10 kHz..75 MHz" in out
    assert "nominal 2.4 ps, seed 3 at 0.526 V (delta +2.36 %" in out and "the largest seed 3 at 0.526 V" in out
    for corner in ("typical", "fast"):
        assert _model_mode(monkeypatch, tmp_path, corner, jitter) == 0
        out = capsys.readouterr().out
        assert "jitter" not in out and "bw_mhz = 1.6\n" in out
    assert len(calls) == 1


def test_model_mode_ends_non_zero_when_the_jitter_fails(monkeypatch, tmp_path, capsys):
    def jitter(*a, **k):
        raise noise.NoiseError("the jitter estimate needs tools/vco_noise.py")

    with pytest.raises(SystemExit) as exit_:
        _model_mode(monkeypatch, tmp_path, "slow", jitter)
    assert exit_.value.code not in (0, None) and "vco_noise" in str(exit_.value.code)
    out = capsys.readouterr().out
    assert "cold_lock_us = 20\n" in out and "jitter_rms_ps" not in out


def test_model_mode_fails_without_the_models_gain_ratio(monkeypatch, tmp_path, capsys):
    def jitter(*a, **k):
        raise AssertionError("the jitter must not run without the gain ratio")

    with pytest.raises(SystemExit) as exit_:
        _model_mode(monkeypatch, tmp_path, "slow", jitter, log={"figures": {}})
    assert exit_.value.code not in (0, None) and "gain_ratio" in str(exit_.value.code)


def test_operating_point_takes_the_gain_ratio():
    params = synthetic()
    op = noise.operating_point(params)
    up = noise.operating_point(params, gain_ratio=1.3)
    assert op["gain_ratio"] == 1.0 and op["icp_dc_a"] == op["icp_a"]
    assert up["icp_a"] == pytest.approx(1.3 * op["icp_a"]) and up["icp_dc_a"] == pytest.approx(op["icp_a"])
    assert 1.2 * op["bw_hz"] < up["bw_hz"] < 1.4 * op["bw_hz"] and up["fc_hz"] > op["fc_hz"]
    assert (up["band"], up["vtune_v"], up["icp"]) == (op["band"], op["vtune_v"], op["icp"])
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(noise.NoiseError, match="gain_ratio"):
            noise.operating_point(params, gain_ratio=bad)


def test_estimate_refuses_noise_measured_at_another_operating_point(monkeypatch):
    op = {"band": 27, "fine": 8, "icp": 3, "vtune_v": 0.54, "temp_c": 105.0}
    monkeypatch.setattr(noise, "operating_point", lambda params, icp_table=None, **k: dict(op))
    monkeypatch.setattr(noise, "combine", lambda *a, **k: {"combined": True, "mash": {"seconds": 1.0}})
    same = {"vco": {"seconds": 1}, "loop": {"seconds": 2}, "op": dict(op), "seconds": {"measurements": 3}}
    assert noise.estimate({}, "h", "n", "r", 1.14, measured=same)["combined"]
    other = dict(same, op=dict(op, band=28))
    with pytest.raises(noise.NoiseError):
        noise.estimate({}, "h", "n", "r", 1.14, measured=other)


def test_the_noise_decks_run_in_a_strict_runner_and_a_fallback_fails_the_estimate(monkeypatch, tmp_path):
    """measure_sources' Runner is strict: a deck whose operating point came by gmin stepping fails the
    estimate (a fake ngspice that prints the fallback and goes on), and each tool sees strict=True."""
    import os
    op = {"band": 27, "fine": 8, "icp": 3, "vtune_v": 0.54, "temp_c": 105.0}
    monkeypatch.setattr(noise, "operating_point", lambda params, icp_table=None: dict(op))
    monkeypatch.setattr(noise, "vco_widths", lambda: (5, 4))
    monkeypatch.setattr(noise, "drift_window", lambda params: (0.48, 0.67))
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Note: Starting dynamic gmin stepping'\n"
                    "echo 'Note: Dynamic gmin stepping completed'\necho x > out.txt\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    seen = []

    def tool(name):
        def measure(runner, *args, **kwargs):
            seen.append((name, runner.strict))
            runner.run(name, "* deck\n.control\nop\n.endc\n.end\n", ("out.txt",), start=False)
            return {"seconds": 0}
        return types.SimpleNamespace(measure=measure)
    monkeypatch.setattr(noise, "_modules", lambda: [tool("vn_deck"), tool("loopn_deck")])
    (tmp_path / "h.spice").write_text(".temp 105\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    import blocks
    with pytest.raises(blocks.BlockError, match="gmin"):
        noise.measure_sources({}, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "run", 1.14, jobs=1)
    assert seen and all(strict is True for _, strict in seen)
