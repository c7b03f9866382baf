"""Tests of tools/loop_noise.py: ngspice noise output parsed on cases with known answers, grouping by
instance path, the edge jitter arithmetic on known ramps, and missing or garbled input failing. One
ngspice run of a lone resistor (well under a second); no kit models."""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import loop_noise as ln  # noqa: E402

K_B = 1.380649e-23


def close(a, b, rtol=1e-9):
    """Relative closeness only (numpy's default absolute tolerance would pass any two noise densities)."""
    return np.allclose(a, b, rtol=rtol, atol=0)


def raw_text(names, rows):
    """An ngspice ASCII raw file of real vectors NAMES (the first is frequency) with ROWS of values."""
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'frequency' if k == 0 else 'voltage^2-density'}" for k, n in enumerate(names)]
    head.append("Values:")
    for p, row in enumerate(rows):
        head.append(f" {p}\t{row[0]:.15e}")
        head += [f"\t{x:.15e}" for x in row[1:]]
    return "\n".join(head) + "\n"


def write(tmp_path, names, rows, name="n.raw"):
    path = tmp_path / name
    path.write_text(raw_text(names, rows))
    return path


# ---------------------------------------------------------------- ngspice's own output

def test_lone_resistor_from_ngspice_is_4ktr(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    r, temp = 10e3, 105.0
    (tmp_path / "r.sp").write_text(f"""* lone resistor
r1 a 0 {r:g}
i1 0 a dc 0 ac 1
.options temp={temp:g}
.control
set sqrnoise
set filetype=ascii
noise v(a) i1 dec 5 1k 1meg 1
setplot noise1
write r.raw
quit
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    names, data = ln.read_raw(tmp_path / "r.raw")
    freq, spectra = ln.device_spectra(names, data)
    assert list(spectra) == ["r1"]                     # the total r1 dropped, its two sources summed
    want = 4 * K_B * (temp + 273.15) * r
    assert close(spectra["r1"], want, rtol=0.01)
    assert close(ln.on_grid(freq, spectra["r1"], [2e3, 5e5]), want, rtol=0.01)


# ---------------------------------------------------------------- parsing and summing

NAMES = ["frequency", "inoise_spectrum",
         "onoise_n.xcp.x1.nsg13_lv_nmos", "onoise_n.xcp.x1.nsg13_lv_nmos_flicker",
         "onoise_n.xcp.x1.nsg13_lv_nmos_flicker", "onoise_n.xcp.x1.nsg13_lv_nmos_idid",
         "onoise_n.xbias.x3.nr1", "onoise_n.xbias.x3.nr1_body 1/f noise", "onoise_n.xbias.x3.nr1_body thermal noise",
         "onoise_n.xbias.x3.nr1_end 1 resistance thermal noise",
         "onoise_r9", "onoise_r9_1overf", "onoise_r9_thermal", "onoise_spectrum"]


def rows_for(freqs, total_scale=1.0):
    rows = []
    for f in freqs:
        fl = 1e-18 / f
        mos = [fl * 0, fl, 3e-22]                        # two vectors named _flicker: one zero, one not
        rpd = [2e-12 / f, 5e-22, 1e-23]
        r9 = [0.0, 7e-22]
        # the device totals deliberately wrong (ngspice's integrated device totals can be): never used
        rows.append([f, 0.0, 9e9 * total_scale, *mos, 9e9, *rpd, 9e9, *r9, sum(mos) + sum(rpd) + sum(r9)])
    return rows


def test_sources_summed_totals_dropped_and_spaces_kept(tmp_path):
    freqs = [1e3, 1e4, 1e5]
    names, data = ln.read_raw(write(tmp_path, NAMES, rows_for(freqs)))
    assert names[7] == "onoise_n.xbias.x3.nr1_body 1/f noise"
    freq, spectra = ln.device_spectra(names, data)
    assert sorted(spectra) == ["n.xbias.x3.nr1", "n.xcp.x1.nsg13_lv_nmos", "r9"]
    f = np.asarray(freqs)
    assert close(spectra["n.xcp.x1.nsg13_lv_nmos"], 1e-18 / f + 3e-22, rtol=1e-12)
    assert close(spectra["n.xbias.x3.nr1"], 2e-12 / f + 5e-22 + 1e-23, rtol=1e-12)
    assert close(spectra["r9"], 7e-22)
    _, white = ln.device_spectra(names, data, white=True)
    assert close(white["n.xcp.x1.nsg13_lv_nmos"], 3e-22)
    assert close(white["n.xbias.x3.nr1"], 5e-22 + 1e-23)


def test_a_total_counted_with_its_sources_would_be_caught():
    # a factor of 2: summing the device's total with its sources doubles it; device_spectra does not
    names = ["frequency", "onoise_r1", "onoise_r1_thermal", "onoise_spectrum"]
    data = np.array([[1e3, 4e-16, 4e-16, 4e-16], [1e4, 4e-16, 4e-16, 4e-16]])
    _, spectra = ln.device_spectra(names, data)
    assert close(spectra["r1"], 4e-16)
    assert not close(spectra["r1"], 8e-16)


# ---------------------------------------------------------------- grouping by instance path

def test_grouping_by_instance_path_both_ways():
    s = {"n.xcp.x1.nsg13_lv_nmos": np.array([1.0, 1.0]), "n.xbias.x3.nr1": np.array([10.0, 10.0]),
         "n.xbias.x7.nsg13_lv_pmos": np.array([100.0, 100.0]), "n.xcp2.x1.nsg13_lv_nmos": np.array([1000.0, 1000.0]),
         "r9": np.array([1e4, 1e4]), "n.xlpf.xr1.nr1": np.array([1e5, 1e5])}
    sums, rest = ln.group_spectra(s, {"cp": "xcp", "bias": "xbias"})
    assert close(sums["cp"], 1.0)                 # the bias cell's devices are not the pump's
    assert close(sums["bias"], 110.0)             # and the pump's not the bias cell's
    assert sorted(rest) == ["n.xcp2.x1.nsg13_lv_nmos", "n.xlpf.xr1.nr1", "r9"]   # xcp2 is not xcp
    sums, _ = ln.group_spectra(s, {"cp": "xbias", "bias": "xcp"})
    assert close(sums["cp"], 110.0) and close(sums["bias"], 1.0)


def test_instance_path():
    assert ln.instance_path("n.xcp.x35.nsg13_lv_pmos") == ("xcp", "x35", "nsg13_lv_pmos")
    assert ln.instance_path("r1") == ("r1",)
    with pytest.raises(ln.LoopNoiseError):
        ln.instance_path("n..x1")


def test_a_group_with_no_device_fails():
    with pytest.raises(ln.LoopNoiseError):
        ln.group_spectra({"n.xcp.x1.m": np.ones(2)}, {"cp": "xcp", "lpf": "xlpf"})


# ---------------------------------------------------------------- grid

def test_on_grid_log_log_exact_for_power_laws_and_bounded():
    f = np.logspace(3, 7, 41)
    s = 1e-15 / f + 2e-22
    grid = [1.3e3, 4.4e4, 9.9e6]
    got = ln.on_grid(f, s, grid)
    assert close(got, 1e-15 / np.asarray(grid) + 2e-22, rtol=2e-3)
    assert close(ln.on_grid(f, 1e-12 / f, grid), 1e-12 / np.asarray(grid), rtol=1e-9)
    with pytest.raises(ln.LoopNoiseError):
        ln.on_grid(f, s, [5e2, 1e4])
    with pytest.raises(ln.LoopNoiseError):
        ln.on_grid(f, s, [1e4, 1e3])


def test_sweep_covers_the_grid():
    n, f0, f1 = ln.sweep([1e4, 1e5, 75e6])
    assert n == ln.FREQ_PER_DEC and f0 == 1e4 and f1 >= 75e6
    points = f0 * 10 ** (np.arange(0, 200) / n)
    assert points[points <= f1][-1] >= 75e6


# ---------------------------------------------------------------- jitter arithmetic

def ramp(edge, vdd=1.2, t_start=1e-9, t_ramp=40e-12, n=2001):
    t = np.linspace(0, 2e-9, n)
    x = np.clip((t - t_start) / t_ramp, 0, 1)
    return t, (vdd * (1 - x) if edge == "fall" else vdd * x)


def test_stage_jitter_on_a_known_ramp():
    vdd, temp = 1.2, 105.0
    t, v = ramp("fall", vdd)
    sr = vdd / 40e-12
    i, s, g = 300e-6, 5e-23, 200e-6
    ones = np.ones_like(t)
    r = ln.stage_jitter(t, v, vdd, "fall", 0.0, [i * ones], [0.1 * i * ones], [s * ones], [g * ones], temp)
    c = 0.9 * i / sr
    assert r["tx_s"] == pytest.approx(1e-9 + 20e-12, abs=1e-15)
    assert r["slew_v_per_s"] == pytest.approx(sr, rel=1e-9)
    assert r["c_f"] == pytest.approx(c, rel=1e-9)
    assert r["var_conservative_s2"] == pytest.approx(s / (4 * g * c) / sr ** 2, rel=1e-9)
    window = 20e-12 - 4e-12                              # from 10% of the way down to the crossing
    kt = K_B * (temp + 273.15)
    assert r["var_charge_s2"] == pytest.approx((kt / c + s / 2 * window / c ** 2) / sr ** 2, rel=1e-6)
    twice = ln.stage_jitter(t, v, vdd, "fall", 0.0, [i * ones], [0.1 * i * ones], [2 * s * ones], [g * ones], temp)
    assert twice["var_conservative_s2"] == pytest.approx(2 * r["var_conservative_s2"], rel=1e-9)


def test_stage_jitter_sees_the_edge_direction_and_the_current_sign():
    vdd = 1.2
    t, v = ramp("rise", vdd)
    ones = np.ones_like(t)
    args = ([300e-6 * ones], [], [1e-23 * ones], [1e-4 * ones], 27.0)
    assert ln.stage_jitter(t, v, vdd, "rise", 0.0, *args)["tx_s"] == pytest.approx(1.02e-9, abs=1e-15)
    with pytest.raises(ln.LoopNoiseError):
        ln.stage_jitter(t, v, vdd, "fall", 0.0, *args)             # a swapped edge is not found
    with pytest.raises(ln.LoopNoiseError):
        ln.stage_jitter(t, v, vdd, "rise", 0.0, [1e-6 * ones], [2e-6 * ones], *args[2:])  # net current < 0


def test_path_walks_back_from_the_last_stage():
    """A first stage that dips through vdd/2 once without moving the next stage (a glitch) is not the
    edge: the edge is its last crossing before the next stage's."""
    vdd = 1.0
    t = np.linspace(0, 3e-9, 3001)
    a = np.full_like(t, vdd)
    a[(t > 0.50e-9) & (t < 0.52e-9)] = 0.3              # the glitch
    a = np.where(t >= 2.0e-9, np.clip(vdd - (t - 2.0e-9) / 40e-12 * vdd, 0, vdd), a)
    b = np.clip((t - 2.03e-9) / 50e-12, 0, 1) * vdd
    ones = np.ones_like(t)
    stages = [("a", "fall", [("xa.n", "n")], [], []), ("b", "rise", [("xb.p", "p")], [], [])]
    vectors = ln.stage_vectors(stages)
    cols = {"v(a)": a, "v(b)": b}
    for d in ("xa.n", "xb.p"):
        kind = "n" if d == "xa.n" else "p"
        cols[ln.opvar((d, kind), "ids")] = 2e-4 * ones
        cols[ln.opvar((d, kind), "sid")] = 1e-23 * ones
        cols[ln.opvar((d, kind), "gds")] = 1e-4 * ones
    table = np.column_stack([t] + [cols[v] for v in vectors])
    out = ln.path_jitter(table, vectors, stages, vdd, 0.1e-9, 27.0)
    assert out["stages"][0]["tx_s"] == pytest.approx(2.02e-9, abs=2e-15)
    assert out["stages"][1]["tx_s"] == pytest.approx(2.055e-9, abs=2e-15)
    total = sum(s["var_conservative_s2"] for s in out["stages"])
    assert out["conservative_s"] == pytest.approx(math.sqrt(total), rel=1e-12)


# ---------------------------------------------------------------- missing or garbled

def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(ln.LoopNoiseError):
        ln.read_raw(tmp_path / "none.raw")
    good = raw_text(NAMES, rows_for([1e3, 1e4]))
    cut = tmp_path / "cut.raw"
    cut.write_text(good[: len(good) - 40])
    with pytest.raises(ln.LoopNoiseError):
        ln.read_raw(cut)
    bad = tmp_path / "bad.raw"
    bad.write_text(good.replace("1.000000000000000e+04", "1.0000x0e+04", 1))
    with pytest.raises(ln.LoopNoiseError):
        ln.read_raw(bad)
    nan = tmp_path / "nan.raw"
    lines = good.splitlines()
    lines[-1] = "\tnan"
    nan.write_text("\n".join(lines) + "\n")
    with pytest.raises(ln.LoopNoiseError):
        ln.read_raw(nan)
    with pytest.raises(ln.LoopNoiseError):            # no noise vectors at all
        ln.device_spectra(["frequency", "inoise_spectrum"], np.array([[1e3, 1.0], [1e4, 1.0]]))


def test_check_result_fails_on_missing_or_empty_parts():
    n = 3
    parts = {"window": [0.5] * n, "band": [0.3] * n, "flicker": [0.2] * n}
    pump = {"i_up": 1.01e-4, "i_dn": 0.99e-4, "i_both": 2e-6}
    good = {"freq_hz": [1e4, 1e5, 1e6], "pump_on": {"cp": [1.0] * n, "bias": [1.0] * n},
            "pump_on_classes": {"cp": dict(parts), "bias": dict(parts, window=[0.0] * n)},
            "pump_off": {"cp": [1.0] * n, "bias": [1.0] * n}, "lpf_vtune": {"lpf": [1.0] * n},
            "vbtail": {"bias": [1.0] * n}, "vtune_load_f": 25e-15, "cpout_load_f": 0.2e-12,
            "pump_mismatch": {"levels_v": [0.54, 0.48], "nominal": [pump, pump],
                              "samples": {"1": [pump, pump], "2": [dict(pump, i_up=1.02e-4), pump]}},
            "div_jitter_s": 1e-13, "pfd_jitter_s": 1e-13, "seconds": 1.0}
    ln.check_result(good)
    for key in ln.INTERFACE_KEYS:
        with pytest.raises(ln.LoopNoiseError):
            ln.check_result({k: v for k, v in good.items() if k != key})
    with pytest.raises(ln.LoopNoiseError):
        ln.check_result(dict(good, vbtail={"bias": [0.0] * n}))
    with pytest.raises(ln.LoopNoiseError):
        ln.check_result(dict(good, pump_on={"cp": [1.0] * (n - 1), "bias": [1.0] * n}))
    with pytest.raises(ln.LoopNoiseError):
        ln.check_result(dict(good, pfd_jitter_s=float("nan")))
    bad = [dict(good, pump_on_classes={"cp": parts}),
           dict(good, pump_on_classes={"cp": dict(parts, band=[0.3, -1.0, 0.3]), "bias": parts}),
           dict(good, pump_on_classes={"cp": {"window": parts["window"], "band": parts["band"]}, "bias": parts}),
           dict(good, vtune_load_f=25.0), dict(good, cpout_load_f=0.0),
           dict(good, pump_mismatch={"levels_v": [0.54], "nominal": [pump], "samples": {}}),
           dict(good, pump_mismatch={"levels_v": [0.54], "nominal": [pump], "samples": {"1": [dict(pump, i_dn=-1e-4)]}}),
           dict(good, pump_mismatch={"levels_v": [0.54], "nominal": [{"i_up": 1e-4}], "samples": {"1": [pump]}}),
           dict(good, pump_mismatch={"levels_v": [0.54, 0.48], "nominal": [pump, pump], "samples": {"1": [pump]}}),
           dict(good, pump_mismatch={"nominal": [pump], "samples": {"1": [pump]}})]
    for b in bad:
        with pytest.raises(ln.LoopNoiseError):
            ln.check_result(b)


def test_measure_refuses_a_header_of_another_supply_or_temperature(tmp_path):
    class Runner:
        rundir = tmp_path

        def run(self, *args):
            raise AssertionError("no run may start")
    header = ".temp 105\n.param vdd=1.14\n"
    grid = [1e4, 1e5]
    with pytest.raises(ln.LoopNoiseError, match="vdd"):
        ln.measure(Runner(), header, "* cells\n", 1.2, 105.0, 3, 0.6, grid)
    with pytest.raises(ln.LoopNoiseError, match="temp"):
        ln.measure(Runner(), header, "* cells\n", 1.14, 27.0, 3, 0.6, grid)
    with pytest.raises(ln.LoopNoiseError, match="freq_hz"):
        ln.measure(Runner(), header, "* cells\n", 1.14, 105.0, 3, 0.6, [1e5, 1e4])


# ---------------------------------------------------------------- the pump's source classes

def _classes_case(f):
    """Devices of known spectra at the pump's output (A^2/Hz): a window device white to far beyond
    f_ref, a mirror with one pole at 10 MHz, a bias device with one at 5 MHz, a device with one at
    200 MHz (white at f_ref / 2: a window device), and a driver outside the groups."""
    pole = lambda fc: 1 / (1 + (f / fc) ** 2)
    white = {"n.xcp.x35.nsg13_lv_pmos": 2e-23 * np.ones(f.size), "n.xcp.x3.nsg13_lv_pmos": 3e-23 * pole(10e6),
             "n.xbias.x1.nsg13_lv_pmos": 1e-23 * pole(5e6), "n.xcp.x16.nsg13_lv_nmos": 4e-24 * pole(200e6),
             "n.xdrv_up.xn0.nsg13_lv_nmos": 1e-21 * np.ones(f.size)}
    flicker = {"n.xcp.x35.nsg13_lv_pmos": 1e-21 * 1e4 / f, "n.xbias.x1.nsg13_lv_pmos": 5e-22 * 1e4 / f}
    return white, flicker


def test_device_classes_of_known_spectra():
    f = np.logspace(4, 8, 81)
    white, flicker = _classes_case(f)
    sums, table = ln.device_classes(f, white, flicker, 150e6, {"cp": "xcp", "bias": "xbias"})
    kinds = {row[0]: row[2] for row in table}
    assert kinds == {"n.xcp.x35.nsg13_lv_pmos": "window", "n.xcp.x3.nsg13_lv_pmos": "band",
                     "n.xbias.x1.nsg13_lv_pmos": "band", "n.xcp.x16.nsg13_lv_nmos": "window"}
    ratio = {row[0]: row[4] for row in table}
    assert ratio["n.xcp.x3.nsg13_lv_pmos"] == pytest.approx((1 + 0.01) / (1 + 7.5 ** 2), rel=0.02)
    assert [row[0] for row in table][0] == "n.xcp.x3.nsg13_lv_pmos"        # largest white noise first
    assert close(sums["cp"]["window"], white["n.xcp.x35.nsg13_lv_pmos"] + white["n.xcp.x16.nsg13_lv_nmos"])
    assert close(sums["cp"]["band"], white["n.xcp.x3.nsg13_lv_pmos"])
    assert close(sums["bias"]["band"], white["n.xbias.x1.nsg13_lv_pmos"])
    assert not np.any(sums["bias"]["window"])
    assert close(sums["cp"]["flicker"], flicker["n.xcp.x35.nsg13_lv_pmos"])
    assert close(sums["bias"]["flicker"], flicker["n.xbias.x1.nsg13_lv_pmos"])
    # the driver is in no group; the classes' sums hold every device of a group once
    total = sum(sums["cp"].values())
    assert close(total, sum(white[d] for d in white if ".xcp." in d) + flicker["n.xcp.x35.nsg13_lv_pmos"])


def test_device_class_limit_and_refusals():
    f = np.logspace(4, 8, 81)
    # one pole just under and just over the limit: a tenth of the 1 MHz level at 75 MHz
    fc_limit = 75e6 / math.sqrt((1 + (1e6 / 25e6) ** 2) / 0.1 - 1)
    for fc, kind in ((0.97 * fc_limit, "band"), (1.03 * fc_limit, "window")):
        w = {"n.xcp.x1.nsg13_lv_pmos": 1e-23 / (1 + (f / fc) ** 2), "n.xbias.x1.nsg13_lv_pmos": 1e-23 * np.ones(f.size)}
        _, table = ln.device_classes(f, w, {}, 150e6, {"cp": "xcp", "bias": "xbias"})
        assert {r[0]: r[2] for r in table}["n.xcp.x1.nsg13_lv_pmos"] == kind
    white, flicker = _classes_case(f)
    with pytest.raises(ln.LoopNoiseError):                 # the run stops below f_ref / 2
        ln.device_classes(f[f < 5e7], {k: v[f < 5e7] for k, v in white.items()}, {}, 150e6, {"cp": "xcp"})
    with pytest.raises(ln.LoopNoiseError):                 # a group with no device
        ln.device_classes(f, white, flicker, 150e6, {"cp": "xcp", "lpf": "xlpf"})
    with pytest.raises(ln.LoopNoiseError):
        ln.device_spectra(NAMES, np.ones((2, len(NAMES))), white=True, flicker=True)


def test_flicker_vectors_alone():
    rows = [[1e3] + [1.0] * (len(NAMES) - 1), [1e4] + [2.0] * (len(NAMES) - 1)]
    names, data = NAMES, np.array(rows)
    _, fl = ln.device_spectra(names, data, flicker=True)
    _, wh = ln.device_spectra(names, data, white=True)
    _, al = ln.device_spectra(names, data)
    assert sorted(fl) == ["n.xbias.x3.nr1", "n.xcp.x1.nsg13_lv_nmos", "r9"]
    for d in al:
        assert close(al[d], wh.get(d, 0) + fl.get(d, 0))


# ---------------------------------------------------------------- mismatch samples and loads

HEADER = """* slow temp=105
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_wcs
.lib /pdk/models/cornerHBT.lib hbt_wcs
.lib /pdk/models/cornerDIO.lib dio_ss
.option seed=1
.temp 105
.param vdd=1.14
"""


def test_mismatch_header_as_a_sign_off_sample_has_it():
    text = ln.mismatch_header(HEADER, 7)
    lines = text.splitlines()
    for lib, sec in (("MOSlv", "mos_ss"), ("MOShv", "mos_ss"), ("RES", "res_wcs"), ("CAP", "cap_wcs"), ("HBT", "hbt_wcs")):
        assert f".lib /pdk/models/corner{lib}.lib {sec}_mismatch" in lines
    assert ".lib /pdk/models/cornerDIO.lib dio_ss" in lines
    assert [ln_ for ln_ in lines if "seed" in ln_] == [".option seed=7"]
    assert ".temp 105" in lines and ".param vdd=1.14" in lines
    assert ln.mismatch_header(text, 7).count("_mismatch") == 5          # not doubled
    with pytest.raises(ln.LoopNoiseError):
        ln.mismatch_header(".temp 105\n.param vdd=1.14\n", 1)


def test_pump_samples_from_the_static_phase_error_row(tmp_path):
    assert ln.pump_samples() == tuple(range(1, 11))
    bad = tmp_path / "l.toml"
    bad.write_text('[[spec]]\nname = "static_phase_error"\nfigure = "pump.static_phase_error_ps"\n')
    with pytest.raises(ln.LoopNoiseError):
        ln.pump_samples(bad)


CELLS = """.subckt cp up upb dn dnb icp[3] icp[2] icp[1] icp[0] preset vbn vbp vmid out vdd vss
.ends
.subckt bias pd vbn vbp vbtail vmid vthi vtlo vdd vss
.ends
.subckt vtmon vtune vthi vtlo clk hi lo vdd vss
.ends
"""


def test_switch_deck_switches_each_side_alone_then_both_at_each_level():
    deck = ln.switch_deck("h.spice", "c.spice", CELLS, 1.14, 3, [0.537, 0.48])
    ctl = deck[deck.index(".control"):].splitlines()
    ops = [k for k, line in enumerate(ctl) if line == "op"]
    assert len(ops) == 6
    # an inverter drives each pin: the input is low where the pin must be high
    level = lambda k0, k1: {line.split()[1][5:]: line.split()[2] for line in ctl[k0:k1] if line.startswith("alter vdrv_")}
    for base, (a, b, c) in ((0, ops[:3]), (ops[2], ops[3:])):
        assert level(base, a) == {"up": "dc=0", "upb": "dc=1.14", "dn": "dc=1.14", "dnb": "dc=0"}
        assert level(a, b) == {"up": "dc=1.14", "upb": "dc=0", "dn": "dc=0", "dnb": "dc=1.14"}
        assert level(b, c) == {"up": "dc=0", "upb": "dc=1.14", "dn": "dc=0", "dnb": "dc=1.14"}
    assert ctl[ops[0] + 1] == "let i_up_0 = i(vs)" and ctl[ops[1] + 1] == "let i_dn_0 = -i(vs)"
    assert ctl[ops[2] + 1] == "let i_both_0 = i(vs)" and ctl[ops[4] + 1] == "let i_dn_1 = -i(vs)"
    assert ctl.index("alter vo dc=0.537") < ops[0] < ops[2] < ctl.index("alter vo dc=0.48") < ops[3]
    assert "vs cpout vo 0" in deck and "vo vo 0 0.537" in deck and "cw_cp cpout 0 {15f*cap_cpara}" in deck
    with pytest.raises(ln.LoopNoiseError):
        ln.switch_deck("h.spice", "c.spice", CELLS, 1.14, 3, [1.3])
    printed = "i_up_0 = 1.01e-04\ni_dn_0 = 9.9e-05\ni_both_0 = 2e-06\ni_up_1 = 1.0e-04\ni_dn_1 = 1.0e-04\ni_both_1 = 0\n"
    got = ln.switch_currents(printed, 2)
    assert got[0] == {"i_up": 1.01e-4, "i_dn": 9.9e-5, "i_both": 2e-6} and got[1]["i_both"] == 0.0
    with pytest.raises(ln.blocks.BlockError):
        ln.switch_currents(printed, 3)


def test_load_deck_drives_one_node_at_a_time_and_keeps_the_vco_off_vtune():
    deck = ln.load_deck("h.spice", "c.spice", CELLS, 3, 0.537)
    lines = deck.splitlines()
    vco = [line for line in lines if line.startswith("xvco ")]
    assert len(vco) == 1 and " vtvco " in vco[0] and " vtune " not in vco[0]
    assert "vtv vtvco 0 dc 0.537" in lines and "vtl vtune 0 dc 0.537 ac 1" in lines and "vcl cpout 0 dc 0.537 ac 0" in lines
    assert any(line.startswith("xvtmon vtune ") for line in lines)
    w = 2 * math.pi * ln.F_LOAD
    assert f"let c_vtune = -imag(i(vtl)) / {w:.9e}" in lines and "alter vcl acmag=1" in lines


def test_load_deck_puts_its_start_lines_ahead_of_the_operating_point():
    """START (the block measurement's power_up) stands after the control head and before the op that
    the .ac analyses use; without START the deck is as before."""
    start = ["option method=gear", "optran 0 0 0 1e-09 3e-07 0"]
    lines = ln.load_deck("h.spice", "c.spice", CELLS, 3, 0.537, start=start).splitlines()
    plain = ln.load_deck("h.spice", "c.spice", CELLS, 3, 0.537).splitlines()
    k = lines.index("op")
    assert lines[k - 2:k] == start and lines.index(".control") < k - 2
    assert [line for line in lines if line not in start] == plain


# ---------------------------------------------------------------- operating points without fallbacks

START = ["option method=gear", "optran 0 0 0 1e-09 3e-07 0"]
PFD_CELLS = CELLS + ".subckt pfd ref fb up upb dn dnb vdd vss\n.ends\n.subckt lpf in vtune vss\n.ends\n"


def test_decks_with_the_pump_put_their_start_lines_ahead_of_the_first_analysis():
    """START (power_up) stands after the control head and ahead of the first op, .noise or tran; without
    START each deck is as before; the detector's transient keeps trapezoidal integration after it."""
    grid = [1e4, 1e5, 1e6]
    makers = {
        "pump": lambda st: ln.pump_deck("h.spice", "c.spice", CELLS, 3, 0.537, grid, True, start=st),
        "idle": lambda st: ln.idle_deck("h.spice", "c.spice", PFD_CELLS, 3, 0.537, grid, start=st),
        "switch": lambda st: ln.switch_deck("h.spice", "c.spice", CELLS, 1.14, 3, [0.537, 0.48], start=st),
        "pfd": lambda st: ln.pfd_deck("h.spice", "c.spice", PFD_CELLS, 1.14, 3, 0.537, 2e-9, ["v(up)"],
                                      start=[*st, "option method=trap"] if st else ()),
    }
    for what, make in makers.items():
        lines, plain = make(START).splitlines(), make(()).splitlines()
        first = min(k for k, line in enumerate(lines) if line.split() and line.split()[0] in ("op", "noise", "tran"))
        assert lines.index(".control") < lines.index(START[0]) < lines.index(START[1]) < first, what
        assert [line for line in lines if line not in START and line != "option method=trap"] == plain, what
    pfd = makers["pfd"](START).splitlines()
    assert pfd.index(START[1]) < pfd.index("option method=trap") < next(k for k, l in enumerate(pfd) if l.startswith("tran "))
    assert ".options method=trap rshunt=1e12" in pfd


def test_div_deck_starts_from_its_power_down():
    cells = CELLS + ".subckt pfd ref fb up upb dn dnb vdd vss\n.ends\n"
    run = ln.div_deck("h.spice", "c.spice", cells, 1.14, 3.6e9, 8, 5e-9, ["v(fb)"]).splitlines()
    down = ln.div_deck("h.spice", "c.spice", cells, 1.14, 3.6e9, 8, 5e-9, ["v(fb)"], power_down=True).splitlines()
    assert "vpd pd 0 0" in run and "vpd pd 0 {vdd}" in down
    assert [line for line in run if not line.startswith("vpd ")] == [line for line in down if not line.startswith("vpd ")]
    assert any(line.startswith("xbuf inp inn pd ") for line in run)
    div = next(line for line in run if line.startswith("xdiv "))
    assert " pd " in f" {div} "


class FakeRunner:
    """Runs nothing: each run's text is kept; a name in FAIL raises its message."""
    strict = True

    def __init__(self, fail):
        self.fail, self.texts = dict(fail), {}

    def run(self, name, text, outputs=(), start=None):
        assert start is False
        self.texts[name] = text
        if name in self.fail:
            raise ln.blocks.BlockError(self.fail[name])
        return f"ran {name}"


def test_powered_runs_the_next_steps_after_a_timestep_too_small_and_names_the_run():
    runner = FakeRunner({"d": "ngspice reported 'doAnalyses: TRAN:  Timestep too small' on d.sp"})
    run, out = ln.powered(runner, "d", lambda st: "\n".join(["* deck", *st, "op"]), ("x.raw",))
    assert (run, out) == ("d_s1", "ran d_s1")
    assert f"optran 0 0 0 {ln.SWITCH_ON_STEPS[1]:.4g} {ln.SWITCH_ON_STOP:.4g} 0" in runner.texts["d_s1"]
    assert f"optran 0 0 0 {ln.SWITCH_ON_STEPS[0]:.4g} {ln.SWITCH_ON_STOP:.4g} 0" in runner.texts["d"]
    # the switch-on outlasts the bias cell's start (about 1 us): 300 ns left it unstarted
    assert ln.SWITCH_ON_STOP >= 2e-6 and all(step <= ln.SWITCH_ON_STOP / 100 for step in ln.SWITCH_ON_STEPS)
    # any other failure (a fallback among them) is raised at once, with no further tries
    runner = FakeRunner({"d": "ngspice reported 'Note: Starting dynamic gmin stepping' on d.sp"})
    with pytest.raises(ln.blocks.BlockError, match="gmin"):
        ln.powered(runner, "d", lambda st: "\n".join(["* deck", *st, "op"]))
    assert list(runner.texts) == ["d"]


def fake_ngspice(folder, body):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return folder


@pytest.mark.parametrize("line", ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping",
                                  "Warning: singular matrix:  check node xcp.n1"])
def test_a_fallback_in_a_noise_deck_fails_it(tmp_path, line):
    """A strict Runner (the estimate's): a deck whose operating point came by a fallback raises, though
    ngspice went on to write its output."""
    import os
    bin_dir = fake_ngspice(tmp_path / "bin", f"echo '{line}'\necho 'Note: Dynamic gmin stepping completed'\n"
                                             "echo 'i(vs) = 1e-6'\necho x > pump.raw\n")
    runner = ln.blocks.Runner(tmp_path / "run", strict=True)
    runner.env["PATH"] = f"{bin_dir}{os.pathsep}{runner.env['PATH']}"
    with pytest.raises(ln.blocks.BlockError, match="(stepping|singular)"):
        ln.powered(runner, "loopn_pump_on", lambda st: "\n".join(["* deck", ".control", *st, "op", ".endc", ".end"]),
                   ("pump.raw",))


def test_measure_needs_a_strict_runner(tmp_path):
    class Runner:
        rundir = tmp_path
        strict = False

        def run(self, *args, **kwargs):
            raise AssertionError("no run may start")
    with pytest.raises(ln.LoopNoiseError, match="strict"):
        ln.measure(Runner(), ".temp 105\n.param vdd=1.14\n", "* cells\n", 1.14, 105.0, 3, 0.6, [1e4, 1e5])
