"""Tests of the model bench (model/bench.py): the band split, the bandwidth and phase margin at the
corner's temperature and at the other temperature ends, the divider headroom, the cold start and the
drift run with the logic's twin, on the synthetic parameters of tests/test_model.py."""
import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import bench  # noqa: E402
import pll_model as pm  # noqa: E402
from test_model import synthetic  # noqa: E402


def test_band_split_follows_the_preset_rule():
    params = synthetic()
    parts = bench.band_split(params)
    bands = list(parts)
    assert bands == sorted(bands) and len(bands) >= 10
    freqs = [f for b in bands for f in parts[b]]
    assert freqs == sorted(freqs) and freqs[0] == bench.F_LOW and abs(freqs[-1] - bench.F_HIGH) < 1
    for f in (3.52e9, 3.6e9, 3.645e9, 3.68e9):
        b = pm.pick_preset(params, f / 150e6)["band"]
        assert f in [x for x in parts[b] if abs(x - f) < 1] or any(abs(x - f) < 1 for x in parts[b])


def test_loop_dynamics_gives_one_row_per_band_and_uses_the_table():
    params = synthetic()
    rows = bench.loop_dynamics(params, [3] * 32)
    assert [r["band"] for r in rows] == list(bench.band_split(params))
    for r in rows:
        assert 1.2e6 < r["bw_hz"] < 1.8e6 and 55 < r["pm_deg"] < 66
    # a larger code on one band raises that band's bandwidth only
    table = [3] * 32
    table[rows[3]["band"]] = 5
    rows5 = bench.loop_dynamics(params, table)
    assert rows5[3]["bw_hz"] > 1.25 * rows[3]["bw_hz"]
    assert rows5[2]["bw_hz"] == pytest.approx(rows[2]["bw_hz"])


def test_loop_dynamics_takes_the_gain_ratio_on_the_dc_currents():
    import loop_design as ld
    params = synthetic()
    p = pm.as_params(params)
    rows = bench.loop_dynamics(params, [3] * 32)
    up = bench.loop_dynamics(params, [3] * 32, gain_ratio=1.3)
    down = bench.loop_dynamics(params, [3] * 32, gain_ratio=0.7)
    for r, u, d in zip(rows, up, down):
        assert u["icp_a"] == pytest.approx(1.3 * r["icp_a"]) and u["icp_dc_a"] == pytest.approx(r["icp_a"])
        assert d["icp_a"] == pytest.approx(0.7 * r["icp_a"])
        # the gain in the loop's place, not a rescaled bandwidth: loop_design on the scaled current
        vals = ld.with_loads(p.filter.values(), *p.loads.at(u["vtune"]))
        n = u["f_hz"] / p.fref
        assert u["bw_hz"] == pytest.approx(ld.closed_loop_bw(1.3 * r["icp_a"], r["kvco_hz_per_v"], n, vals))
        assert d["bw_hz"] < r["bw_hz"] < u["bw_hz"]
        assert 1.2 < u["bw_hz"] / r["bw_hz"] < 1.4 and 0.6 < d["bw_hz"] / r["bw_hz"] < 0.8
    for bad in (0.0, -1.2, math.nan, math.inf):
        with pytest.raises(ValueError, match="gain_ratio"):
            bench.loop_dynamics(params, [3] * 32, gain_ratio=bad)


def test_divider_headroom_known_answer():
    params = synthetic()
    p = pm.Params(params)
    f_top = p.vco.f_max_measured() + 15 * 1.6e6
    params["div"]["fmax_hz"] = 1.1 * f_top
    head, top = bench.div_headroom_pct(params)
    assert top == pytest.approx(f_top) and head == pytest.approx(10.0, abs=1e-9)
    params["div"]["fmax_hz"] = 0.95 * f_top
    assert bench.div_headroom_pct(params)[0] == pytest.approx(-5.0, abs=1e-9)


def test_cold_start_locks_with_the_band_search():
    params = synthetic()
    cs = bench.cold_start(params)
    assert 10 < cs["lock_us"] < 40 and cs["cal_fail"] == 0
    p = pm.Params(params)
    # the search keeps the highest band whose frequency at vmid is not above N f_ref
    target = (24 + 314573 / 2**20) * 150e6
    f_mid = [float(p.vco.freq(b, 16, p.vmid, 27.0)) for b in range(32)]
    expect = max(b for b in range(32) if f_mid[b] <= target)
    assert abs(cs["band"] - expect) <= 1
    tr = cs["trace"]
    assert tr["preset"][0] == 1 and tr["preset"][-1] == 0 and tr["lock"][-1] == 1


def test_cold_start_fails_on_a_code_that_was_not_measured():
    params = synthetic()
    params["pump"]["icp_codes"] = list(range(1, 8))
    params["pump"]["i_up_a"] = params["pump"]["i_up_a"][1:8]
    params["pump"]["i_dn_a"] = params["pump"]["i_dn_a"][1:8]
    with pytest.raises(ValueError):
        bench.cold_start(params, regs={"icp_table": [12] * 32})


def test_fine_step_moves_the_output_early_by_tens_of_ps():
    params = synthetic()
    up = bench.fine_step_response(params, [3] * 32, up=True)
    down = bench.fine_step_response(params, [3] * 32, up=False)
    # a 1.6 MHz step at ~1.5 MHz bandwidth: 50 to 90 ps (the linear loop gives about 67 ps)
    assert 50 < up["te_dev_ps"] < 90 and 50 < down["te_dev_ps"] < 90
    half = copy.deepcopy(params)
    half["vco"]["fine_hz"] = [x / 2 for x in params["vco"]["fine_hz"]]
    assert bench.fine_step_response(half, [3] * 32)["te_dev_ps"] == pytest.approx(up["te_dev_ps"] / 2, rel=0.15)


def test_drift_run_steps_the_fine_bank_and_keeps_lock():
    """A fast ramp (-40 to 105 C in 2 ms) on curves with -70 ppm/K: the frequency falls 1%, vtune
    rises to vthi, and the tracker steps the fine bank up, one code at a time, to its top (15), without
    loss of lock."""
    params = synthetic(tc_ppm=-70.0)
    dr = bench.drift_run(params, ncyc=300_000)
    assert dr["lol_rises"] == 0 and dr["lock_falls"] == 0 and dr["final_lock"] == 1
    assert dr["steps"] == 7
    assert np.all(np.diff(dr["step_fine"]) == 1) and dr["step_fine"][0] == 9 and dr["step_fine"][-1] == 15
    assert 30e-12 < dr["step_dev_s"].max() < 100e-12
    assert dr["te_dev_max_s"] >= dr["step_dev_s"].max() - 10e-12
    assert dr["temp_end"] == pytest.approx(105.0, abs=0.01)


def test_spur_of_a_known_sine_in_both_orders():
    """TE = A sin(2 pi f t) sampled at f_ref: the line reads 20 log10(pi f_out A) dBc at f; of two lines
    the larger is taken whichever comes first in frequency."""
    fref, fout = 150e6, 3.645e9
    t = np.arange(2 ** 14) / fref
    a = 1e-12
    dbc, f = bench.te_spur_dbc(a * np.sin(2 * np.pi * 587e3 * t), fref, fout)
    assert dbc == pytest.approx(20 * math.log10(math.pi * fout * a), abs=0.1)     # -38.8 dBc
    assert f == pytest.approx(587e3, abs=fref / 2 ** 14)
    low_big = 2e-12 * np.sin(2 * np.pi * 200e3 * t) + 0.5e-12 * np.sin(2 * np.pi * 3e6 * t)
    high_big = 0.5e-12 * np.sin(2 * np.pi * 200e3 * t) + 2e-12 * np.sin(2 * np.pi * 3e6 * t)
    assert bench.te_spur_dbc(low_big, fref, fout)[1] == pytest.approx(200e3, abs=2e4)
    assert bench.te_spur_dbc(high_big, fref, fout)[1] == pytest.approx(3e6, abs=2e4)
    # a ramp and an offset are not lines
    assert bench.te_spur_dbc(1e-9 + 1e-6 * t + a * np.sin(2 * np.pi * 587e3 * t), fref, fout)[0] == pytest.approx(dbc, abs=0.2)
    with pytest.raises(ValueError):
        bench.te_spur_dbc(np.full(100, np.nan), fref, fout)


def test_icp_table_tracks_the_bandwidth_target():
    params = synthetic()
    codes = (1, 2, 3, 4, 5, 6)
    table, worst = bench.recommend_icp_table([params], 1.5e6, codes=codes)
    assert set(table) == {3}
    # a higher target asks for more current, a lower one for less
    hi, _ = bench.recommend_icp_table([params], 2.2e6, codes=codes)
    lo, _ = bench.recommend_icp_table([params], 1.0e6, codes=codes)
    assert min(hi) >= 4 and max(lo) <= 2


def test_bandwidth_and_margin_at_the_temperature_ends_use_the_blocks_there():
    import blocks
    params = synthetic()
    # at -40 C the pump's currents measured a third higher: the bandwidth there rises, 27 C stays
    cold = copy.deepcopy({k: params[k] for k in ("pump", "filter", "bias", "loads")})
    cold["pump"]["i_up_a"] = [[1.33 * x for x in row] for row in cold["pump"]["i_up_a"]]
    cold["pump"]["i_dn_a"] = [[1.33 * x for x in row] for row in cold["pump"]["i_dn_a"]]
    params["temp_ends"] = {"-40": cold}
    at = pm.as_params(blocks.at_temperature(params, -40.0))
    rows27 = bench.loop_dynamics(params, [3] * 32)
    rows_cold = bench.loop_dynamics(at, [3] * 32, temp_c=-40.0)
    assert len(rows_cold) >= 10
    ratio = np.median([r["bw_hz"] for r in rows_cold]) / np.median([r["bw_hz"] for r in rows27])
    assert 1.15 < ratio < 1.5
    same = pm.as_params(blocks.at_temperature(dict(params, temp_ends={"-40": copy.deepcopy(
        {k: params[k] for k in ("pump", "filter", "bias", "loads")})}), -40.0))
    rows_same = bench.loop_dynamics(same, [3] * 32, temp_c=-40.0)
    assert np.median([r["bw_hz"] for r in rows_same]) == pytest.approx(np.median([r["bw_hz"] for r in rows27]), rel=0.03)


def test_model_figures_print_the_temperature_ends_under_the_same_names():
    from test_model_charge_table import with_table
    ends = {k: copy.deepcopy(synthetic()[k]) for k in ("pump", "filter", "bias", "loads")}
    params = with_table(synthetic())                       # the bench needs the corner's charge table
    alone = bench.model_figures(copy.deepcopy(params), drift_cycles=20000)
    params["temp_ends"] = {"-40": ends, "105": copy.deepcopy(ends)}
    both = bench.model_figures(params, drift_cycles=20000)
    n = len(alone["bw_mhz"])
    assert len(both["bw_mhz"]) > 2 * n and len(both["pm_deg"]) == len(both["bw_mhz"])
    assert both["bw_mhz"][:n] == alone["bw_mhz"] and both["pm_deg"][:n] == alone["pm_deg"]


def test_model_bench_needs_every_temperature_end(monkeypatch, tmp_path):
    import blocks
    params = synthetic()                                   # 27 C: the ends are -40 and 105 C
    ends = {k: copy.deepcopy(params[k]) for k in ("pump", "filter", "bias", "loads")}
    given = {}
    monkeypatch.setattr(blocks, "measure", lambda *a, **k: copy.deepcopy(given["params"]))
    monkeypatch.setattr(bench, "model_figures", lambda p, rundir=None: {"bw_mhz": [1.5]})
    given["params"] = dict(params, temp_ends={"-40": ends})
    with pytest.raises(blocks.BlockError):
        bench.run_model_bench("h", "n", tmp_path, "typical", 1.2)
    given["params"] = dict(params, temp_ends={"-40": ends, "105": ends})
    assert bench.run_model_bench("h", "n", tmp_path, "typical", 1.2)[1] == {"bw_mhz": [1.5]}


def test_div_headroom_takes_the_fine_table_s_top():
    """f_top: the highest measured frequency plus the table's largest offset (code 31's on a rising bank,
    code 0's on a falling one), not (31 - fine_mid) units."""
    params = synthetic()
    steps = [1.0e6] * 15 + [2.5e6] + [1.2e6] * 15             # an uneven bank: 18 MHz from mid (16) to 31
    params["vco"]["fine_hz"] = [float(sum(steps[:k]) - sum(steps[:16])) for k in range(32)]
    f_max = pm.Params(params).vco.f_max_measured()
    head, top = bench.div_headroom_pct(params)
    assert top == pytest.approx(f_max + 18e6, rel=1e-12)
    assert head == pytest.approx(100 * (5.7e9 / (f_max + 18e6) - 1), rel=1e-12)
    params["vco"]["fine_hz"] = [-x for x in params["vco"]["fine_hz"]]
    assert bench.div_headroom_pct(params)[1] == pytest.approx(f_max + 15e6 + 2.5e6, rel=1e-12)
