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
from test_model import synthetic  # noqa: E402

FREF, F_OUT = 150e6, 3.6e9


def vco_dict(f_osc=3.6e9, c2=12.6):
    """A VCO noise dict of the interface's form: L(1 MHz) about -112 dBc/Hz, flicker corner 100 kHz."""
    share = {"vco.pair": 0.5, "vco.tail": 0.2, "vco.varactor": 0.1, "vco.banks": 0.1, "vco.coil": 0.1}
    ph = np.linspace(0, 2 * np.pi, 48, endpoint=False)
    return {"f_osc_hz": f_osc, "isf": {"phase": ph.tolist(), "gamma": np.sin(ph).tolist(), "rms": 0.7071, "dc": 0.01},
            "sources": {k: {"c2": c2 * v, "c3": 0.0 if k == "vco.coil" else c2 * v * 1e5} for k, v in share.items()},
            "kvbtail_hz_per_v": 50e6, "seconds": 1.0}


def loop_dict(freq, div=30e-15, pfd=50e-15):
    f = np.asarray(freq, float)
    on, off = 2.8e-23 * (1 + 1e6 / f), 1e-27 * (1 + 1e5 / f)
    return {"freq_hz": f.tolist(), "pump_on": {"cp": on.tolist(), "bias": (0.3 * on).tolist()},
            "pump_off": {"cp": off.tolist(), "bias": off.tolist()},
            "lpf_vtune": {"lpf": (2e-16 / (1 + (f / 5e6) ** 2)).tolist()},
            "vbtail": {"bias": (4e-16 * (1 + 1e5 / f)).tolist()},
            "div_jitter_s": div, "pfd_jitter_s": pfd, "seconds": 1.0}


@pytest.fixture(scope="module")
def base():
    params = synthetic()
    op = noise.operating_point(params)
    f = noise.freq_grid()
    duty = noise.locked_duty(params)
    mash = noise.mash_psd(FREF, op["f_out_hz"], f)
    return {"params": params, "op": op, "f": f, "duty": duty, "mash": mash}


def combine(base, vco=None, loop=None, **kw):
    kw.setdefault("duty", base["duty"])
    return noise.combine(base["params"], vco_dict() if vco is None else vco,
                         loop_dict(base["f"]) if loop is None else loop, op=base["op"],
                         mash_noise=base["mash"], freq=base["f"], **kw)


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
    # the pump: S_i (2 pi N / Icp)^2 in the band, far below it above
    loop = loop_dict(f)
    d = r["duty"]["duty"]
    s_i = d * np.asarray(loop["pump_on"]["cp"]) + (1 - d) * np.asarray(loop["pump_off"]["cp"])
    own = s_i * (2 * math.pi * 24.0 / base["op"]["icp_a"]) ** 2
    pump = np.asarray(r["sources"]["pump_cp"])
    assert pump[lo] == pytest.approx(own[lo], rel=0.05)
    assert pump[hi] < 0.1 * own[hi]
    _, hp, lp = noise.transfer(base["op"], f)
    assert np.all(hp[f < fc / 10] < 0.05) and np.all(lp[f > 20 * fc] < 0.05)


def test_vbtail_and_filter_voltages_turn_into_frequency_noise(base):
    r = combine(base)
    f = base["f"]
    hi = at(f, 30 * base["op"]["fc_hz"])
    loop = loop_dict(f)
    _, hp, _ = noise.transfer(base["op"], f)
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


def test_pump_noise_follows_the_duty_on_and_off_in_both_orders(base):
    f = base["f"]
    d1, d2 = dict(base["duty"], mean_abs_e_s=0.0), dict(base["duty"], mean_abs_e_s=1e-9)
    r1, r2 = combine(base, duty=d1), combine(base, duty=d2)
    on, off = np.asarray(loop_dict(f)["pump_on"]["cp"]), np.asarray(loop_dict(f)["pump_off"]["cp"])
    k = at(f, 100e3)
    a1, a2 = r1["duty"]["duty"], r2["duty"]["duty"]
    ratio = r2["sources"]["pump_cp"][k] / r1["sources"]["pump_cp"][k]
    assert ratio == pytest.approx((a2 * on[k] + (1 - a2) * off[k]) / (a1 * on[k] + (1 - a1) * off[k]), rel=1e-9)
    # on and off swapped give another answer
    swapped = loop_dict(f)
    swapped["pump_on"], swapped["pump_off"] = swapped["pump_off"], swapped["pump_on"]
    r3 = combine(base, loop=swapped, duty=d1)
    assert r3["sources"]["pump_cp"][k] > 2 * r1["sources"]["pump_cp"][k]


# ------------------------------------------------------------------------------------------- budget

def test_budget_squares_sum_to_the_total_and_follow_each_source(base):
    r = combine(base)
    assert r["estimate"] == noise.ESTIMATE and "model estimate" in r["estimate"]
    names = {"vco_pair", "vco_tail", "vco_varactor", "vco_banks", "vco_coil", "vbtail_bias", "lpf", "pump_cp",
             "pump_bias", "div", "pfd", "mash"}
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
    _, _, lp = noise.transfer(base["op"], base["f"])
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

    def loop_measure(runner, header, netlist, vdd, temp_c, icp, vtune, freq_hz):
        seen["loop"] = dict(icp=icp, vtune=vtune, n=len(freq_hz))
        return loop_dict(freq_hz)

    monkeypatch.setitem(sys.modules, "vco_noise", types.SimpleNamespace(measure=vco_measure))
    monkeypatch.setitem(sys.modules, "loop_noise", types.SimpleNamespace(measure=loop_measure))


def test_jitter_figures_write_noise_json_and_a_line_a_source(monkeypatch, tmp_path):
    seen = {}
    _fake_modules(monkeypatch, seen)
    monkeypatch.setenv("UVULA_BLOCK_JOBS", "2")
    params = synthetic()
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    figures, result = bench.jitter_figures(params, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 1.14)
    op = noise.operating_point(params)
    assert seen["vco"]["band"] == op["band"] and seen["vco"]["vtune"] == op["vtune_v"] and seen["vco"]["jobs"] == 2
    assert (seen["vco"]["nband"], seen["vco"]["nfine"]) == (5, 4) and seen["loop"]["icp"] == op["icp"]
    assert seen["loop"]["n"] == noise.freq_grid().size and seen["vco"]["header"] == (tmp_path / "h.spice").resolve()
    assert list(figures)[0] == "jitter_rms_ps" and "jitter_vco_pair_ps" in figures and "jitter_mash_ps" in figures
    saved = json.loads((tmp_path / "noise.json").read_text())
    assert saved["jitter_rms_ps"] == pytest.approx(figures["jitter_rms_ps"]) and len(saved["total"]) == len(saved["freq_hz"])
    out = tmp_path / "pn.png"
    done = subprocess.run([sys.executable, str(ROOT / "tools/plot_noise.py"), str(tmp_path / "noise.json"), str(out),
                           "a test run"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and out.stat().st_size < 80_000


def test_a_missing_noise_module_fails_the_jitter_loudly(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "vco_noise", None)            # import raises ImportError
    monkeypatch.setitem(sys.modules, "loop_noise", types.SimpleNamespace(measure=None))
    with pytest.raises(noise.NoiseError, match="vco_noise"):
        bench.jitter_figures(synthetic(), tmp_path / "h", tmp_path / "n", tmp_path, 1.14)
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


def _model_mode(monkeypatch, tmp_path, corner, jitter):
    sys.path.insert(0, str(ROOT / "benches"))
    import loop
    (tmp_path / "model").mkdir(exist_ok=True)
    (tmp_path / "model" / "blocks_log.json").write_text(json.dumps({"seconds": 1.0}))
    monkeypatch.setattr(loop, "setup", lambda args: (tmp_path / "h", tmp_path / "n", tmp_path, corner, 1.14))
    def run_model_bench(*a, noise_early=False):
        out = ({}, {"bw_mhz": [1.5, 1.6], "cold_lock_us": 20.0})
        return out + (lambda: {"made": "early"},) if noise_early else out
    monkeypatch.setattr(bench, "run_model_bench", run_model_bench)
    monkeypatch.setattr(bench, "jitter_figures", jitter)
    return loop.main(["loop.py", "model"])


def test_model_mode_prints_the_jitter_at_slow_alone(monkeypatch, tmp_path, capsys):
    result = {"op": {"n": 24.0, "band": 27, "fine": 8, "vtune_v": 0.54, "icp": 3}, "duty": {"duty": 0.066},
              "estimate": noise.ESTIMATE, "seconds": {"measurements": 300.0}}
    calls = []

    def jitter(*a, **k):
        assert k.get("measured") == {"made": "early"}       # the measurements started beside the block runs
        calls.append(a)
        return {"jitter_rms_ps": 0.62, "jitter_vco_pair_ps": 0.3}, result

    assert _model_mode(monkeypatch, tmp_path, "slow", jitter) == 0
    out = capsys.readouterr().out
    assert "jitter_rms_ps = 0.62\n" in out and "jitter_vco_pair_ps = 0.3\n" in out and len(calls) == 1
    assert out.index("cold_lock_us = 20") < out.index("jitter_rms_ps") and "model estimate" in out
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


def test_estimate_refuses_noise_measured_at_another_operating_point(monkeypatch):
    op = {"band": 27, "fine": 8, "icp": 3, "vtune_v": 0.54, "temp_c": 105.0}
    monkeypatch.setattr(noise, "operating_point", lambda params, icp_table=None: dict(op))
    monkeypatch.setattr(noise, "combine", lambda *a, **k: {"combined": True})
    same = {"vco": {"seconds": 1}, "loop": {"seconds": 2}, "op": dict(op), "seconds": {"measurements": 3}}
    assert noise.estimate({}, "h", "n", "r", 1.14, measured=same)["combined"]
    other = dict(same, op=dict(op, band=28))
    with pytest.raises(noise.NoiseError):
        noise.estimate({}, "h", "n", "r", 1.14, measured=other)
