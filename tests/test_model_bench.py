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
    """A fast ramp (-40 to 105 C in 2 ms) on curves with -90 ppm/K: the frequency falls 1.3%, vtune
    rises to vthi, and the tracker steps the fine bank up, one code at a time, to its top (31), without
    loss of lock. At -90 ppm/K the band search's band at -40 C (19, -0.13% at vmid) and at 105 C (22,
    -0.18%) each lies nearer its target than its upper neighbour by more than one count, so that the
    counts' one-edge quantisation cannot move the ramps' start (at -70 ppm/K band 19 and 20 lay within
    a count of a tie at -40 C); the ramps below take the same curves."""
    params = synthetic(tc_ppm=-90.0)
    dr = bench.drift_run(params, ncyc=300_000)
    assert dr["lol_rises"] == 0 and dr["lock_falls"] == 0 and dr["final_lock"] == 1
    assert dr["steps"] == 15
    assert np.all(np.diff(dr["step_fine"]) == 1) and dr["step_fine"][0] == 17 and dr["step_fine"][-1] == 31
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
    ends = {k: copy.deepcopy(synthetic()[k]) for k in ("pump", "filter", "bias", "loads", "preset")}
    params = with_table(synthetic())                       # the bench needs the corner's charge table
    alone = bench.model_figures(copy.deepcopy(params), drift_cycles=20000)
    params["temp_ends"] = {"-40": ends, "105": copy.deepcopy(ends)}
    both = bench.model_figures(params, drift_cycles=20000)
    n = len(bench.band_split(params))                     # the covering bands at the corner's temperature
    assert len(alone["bw_mhz"]) > n                        # and the loop at N = 24.0 (tests/test_model_frac0.py)
    assert len(both["bw_mhz"]) > 3 * n and len(both["pm_deg"]) == len(both["bw_mhz"])
    assert both["bw_mhz"][:n] == alone["bw_mhz"][:n] and both["pm_deg"][:n] == alone["pm_deg"][:n]


def test_model_bench_needs_every_temperature_end(monkeypatch, tmp_path):
    import blocks
    params = synthetic()                                   # 27 C: the ends are -40 and 105 C
    ends = {k: copy.deepcopy(params[k]) for k in ("pump", "filter", "bias", "loads")}
    given = {}
    monkeypatch.setattr(blocks, "measure", lambda *a, **k: given.update(kwargs=k) or copy.deepcopy(given["params"]))
    monkeypatch.setattr(bench, "model_figures", lambda p, rundir=None: {"bw_mhz": [1.5]})
    given["params"] = dict(params, temp_ends={"-40": ends})
    with pytest.raises(blocks.BlockError):
        bench.run_model_bench("h", "n", tmp_path, "typical", 1.2)
    given["params"] = dict(params, temp_ends={"-40": ends, "105": ends})
    assert bench.run_model_bench("h", "n", tmp_path, "typical", 1.2)[1] == {"bw_mhz": [1.5]}
    # the bench measures the charge table and the preset's path with the blocks
    assert given["kwargs"]["charge_table"] is True and given["kwargs"]["preset"] is True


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


# ------------------------------------------------------------------ both ramps and the fine bank's ends

def _bank(params, span_hz=7 * 1.6e6):
    """The params' fine bank at the model's width and the logic's middle code, its steps equal and
    the codes above the middle spanning SPAN_HZ (a bank small enough for the synthetic ramps to reach
    both of its ends)."""
    lt = bench._twin()
    n, mid = pm.N_FINE, int(lt.new_state()[lt.IDX["fine"]])
    unit = span_hz / (n - 1 - mid)
    params["vco"].update(fine_mid=mid, fine_hz=[unit * (k - mid) for k in range(n)], fine_codes=list(range(n)))
    return params, mid, n - 1


def test_both_ramps_take_the_worst_error_and_the_sum_of_flags_and_see_the_bank_s_ends():
    """-90 ppm/K over 2 ms each way: up from -40 C the tracker steps one code at a time from the middle
    to the top code and reaches it, down from 105 C it steps down to code 0 and reaches it; the rows'
    figures are the worse ramp's error and the flags of both; the order of the ramps changes neither."""
    params, mid, top = _bank(synthetic(tc_ppm=-90.0))
    figs, runs, fails = bench.drift_figures(params, "typical", ncyc=300_000)
    up, down = runs
    assert (up["t0_c"], up["t1_c"], down["t0_c"], down["t1_c"]) == (-40.0, 105.0, 105.0, -40.0)
    assert list(up["step_fine"]) == list(range(mid + 1, top + 1))
    assert list(down["step_fine"]) == list(range(mid - 1, -1, -1))
    assert up["fine_range"] == (mid, top) and down["fine_range"] == (0, mid)
    assert up["te_dev_max_s"] != down["te_dev_max_s"]
    assert figs["drift_time_error_ps"] == pytest.approx(max(up["te_dev_max_s"], down["te_dev_max_s"]) * 1e12)
    assert figs["drift_lol_flags"] == sum(d["lol_rises"] + d["lock_falls"] for d in runs)
    assert up["end_code"] == top and up["end_cycle"] == up["step_cycle"][-1] and up["sat_flag"] == 1
    assert down["end_code"] == 0 and down["end_cycle"] == down["step_cycle"][-1] and down["sat_flag"] == -1
    assert len(fails) == 2 and "-40 -> 105 C" in fails[0] and f"fine code {top} (an end of 0..{top})" in fails[0]
    assert f"cycle {up['end_cycle']}" in fails[0] and "sat_hi" in fails[0]
    assert "105 -> -40 C" in fails[1] and "fine code 0" in fails[1] and "sat_lo" in fails[1]
    swapped, runs2, _ = bench.drift_figures(params, "typical", ncyc=300_000, directions=bench.DRIFT_DIRECTIONS[::-1])
    assert swapped == figs and runs2[0]["t0_c"] == 105.0
    # a gentle drift stays inside the bank: no failure
    _, _, none = bench.drift_figures(_bank(synthetic(tc_ppm=-20.0))[0], "typical", ncyc=300_000)
    assert none == []


def test_end_of_bank_texts():
    base = {"t0_c": -40.0, "t1_c": 105.0, "fine_top": 31, "end_cycle": -1, "end_code": -1, "sat_cycle": -1, "sat_flag": 0}
    assert bench.drift_end_failure(base, "fast") is None
    at_start = dict(base, end_cycle=0, end_code=0)
    assert "fine code 0 (an end of 0..31) at ramp cycle 0" in bench.drift_end_failure(at_start, "fast")
    flag = dict(base, sat_cycle=1234, sat_flag=-1)
    text = bench.drift_end_failure(flag, "fast")
    assert "fast, -40 -> 105 C" in text and "sat_lo set at ramp cycle 1234" in text and "fine code" not in text


def test_the_bench_raises_on_the_bank_s_end_after_writing_its_log(tmp_path):
    import json
    from test_model_charge_table import with_table
    params = with_table(_bank(synthetic(tc_ppm=-90.0))[0])
    with pytest.raises(ValueError, match="end of the fine bank"):
        bench.model_figures(params, tmp_path, drift_cycles=300_000, spread_n=[24.3], spread_ends=False)
    log = json.loads((tmp_path / "model_log.json").read_text())
    assert len(log["drift"]) == 2 and len(log["drift_failures"]) == 2
    # cold_lock_us: the longest of the band search's cold starts over N and the reset ratio's
    starts = [r["lock_us"] for sp in log["vtune_spread"] for r in sp["rows"]]
    assert starts and log["figures"]["cold_lock_us"] == max(starts) == log["cold_lock"]["lock_us"]
    worst = max(d["te_dev_max_s"] for d in log["drift"]) * 1e12
    assert log["figures"]["drift_time_error_ps"] == pytest.approx(worst, rel=1e-9) and worst > 30
    trace = np.load(tmp_path / "model_drift_trace.npz")
    assert "up_fine" in trace and "down_fine" in trace and trace["down_fine"][-1] == 0


def test_the_fine_bank_comes_from_the_params_and_must_match_the_logic():
    params, mid, top = _bank(synthetic())
    assert bench.fine_bank(params) == (top + 1, mid, top)
    n = top + 1
    params["vco"]["fine_mid"] = mid - 1
    params["vco"]["fine_hz"] = [1.6e6 * (k - mid + 1) for k in range(n)]
    with pytest.raises(ValueError, match=f"middle code {mid - 1} "):
        bench.fine_bank(params)


# ------------------------------------------------------------------ the preset and the band search over N

def test_the_cold_start_s_first_trial_sees_the_preset_still_settling():
    """The search starts T_PRESET + 2 cycles after reset (the twin's hold and its reset synchroniser);
    vtune is then vmid R_p / (R_p + R1) exp(-t / tau) below vmid (C2's current through the path),
    within 5 %; a path four times longer leaves far more."""
    lt = bench._twin()
    params = synthetic()
    cs = bench.cold_start(params)
    pf = cs["preset"]
    assert pf["search_cycle"] == lt.T_PRESET + 2 and pf["hold_cycles"] == lt.T_PRESET
    m = cs["model"]
    rp, r1 = pf["r_ohm"], m.filter.r1
    t = cs["trace"]["t"][pf["search_cycle"]]
    assert pf["err_search_v"] == pytest.approx(-0.6 * rp / (rp + r1) * math.exp(-t / pf["tau_s"]), rel=0.05)
    assert pf["err_window_v"] > pf["err_search_v"]                   # still settling
    params["preset"] = {"r_vmid_ohm": 475.0, "r_switch_ohm": 4 * 2775.0 - 475.0}
    slow = bench.cold_start(params)["preset"]
    assert slow["tau_s"] > 1.4 * pf["tau_s"] and slow["err_search_v"] < 3 * pf["err_search_v"]
    # without the section the cold start fails
    params.pop("preset")
    with pytest.raises(ValueError, match="no preset section"):
        bench.cold_start(params)


def test_a_ramp_s_cold_start_takes_the_preset_path_of_its_temperature():
    params = synthetic()
    ends = {k: copy.deepcopy(params[k]) for k in ("pump", "filter", "bias", "loads")}
    params["temp_ends"] = {"-40": dict(copy.deepcopy(ends), preset={"r_vmid_ohm": 470.0, "r_switch_ohm": 15000.0}),
                           "105": dict(copy.deepcopy(ends), preset={"r_vmid_ohm": 480.0, "r_switch_ohm": 1700.0})}
    assert bench.cold_start(params, temp_c=-40.0)["preset"]["r_ohm"] == 15470.0
    assert bench.cold_start(params, temp_c=105.0)["preset"]["r_ohm"] == 2180.0
    assert bench.cold_start(params)["preset"]["r_ohm"] == 2775.0
    del params["temp_ends"]["-40"]["preset"]
    with pytest.raises(ValueError, match="no preset section"):
        bench.cold_start(params, temp_c=-40.0)


def test_ratio_words():
    assert bench._ratio(23.4) == (23, 419430) and bench._ratio(24.6) == (24, 629146)
    assert bench._ratio(24.0) == (24, 0) and bench._ratio(24 - 1e-9) == (24, 0)
    assert bench._ratio(24 + 314573 / 2**20) == (24, 314573)


def test_vtune_spread_known_answer():
    """In lock, each N's vtune is where its chosen band reaches N f_ref (fine at mid), within 1 mV."""
    params = synthetic()
    p = pm.Params(params)
    ns = [23.4, 23.75, 24.0, 24.31, 24.6]
    sp = bench.vtune_spread(params, n_values=ns)
    assert [r["n"] for r in sp["rows"]] == ns and sp["unlocked"] == 0
    for r in sp["rows"]:
        v = p.vco.vtune_for(r["band"], p.vco.fine_mid, r["n"] * 150e6, 27.0)
        assert r["dv"] == pytest.approx(v - 0.6, abs=1e-3)
    dv = [r["dv"] for r in sp["rows"]]
    assert sp["dv_min_v"] == min(dv) and sp["dv_max_v"] == max(dv) and sp["bands"] == sorted({r["band"] for r in sp["rows"]})
    # the linear view on each chosen band at its vtune, as linear_view gives it with the gain ratio
    lin = bench.spread_linear(params, sp, [3] * 32, 1.2)
    import loop_design as ld
    r = sp["rows"][2]
    lv = pm.linear_view(p, r["band"], r["vtune"], 3, r["n"])
    vals = ld.with_loads(p.filter.values(), *p.loads.at(r["vtune"]))
    assert lin["rows"][2]["bw_hz"] == pytest.approx(ld.closed_loop_bw(1.2 * lv["icp_a"], lv["kvco_hz_per_v"], r["n"], vals))
    assert lin["bw_hz"][0] <= lin["rows"][2]["bw_hz"] <= lin["bw_hz"][1]


def test_spread_summary_in_either_order_and_its_shares():
    levels = {"vmid": 0.6, "vthi": 0.8, "vtlo": 0.4}
    params = synthetic()
    rows = [{"n": 23.4, "band": 11, "locked": True, "dv": 0.25},      # above vthi
            {"n": 23.5, "band": 12, "locked": True, "dv": -0.05},
            {"n": 23.6, "band": 13, "locked": True, "dv": -0.21},     # below vtlo
            {"n": 23.7, "band": 13, "locked": False, "dv": math.nan}]
    for order in (rows, rows[::-1]):
        s = bench.spread_summary(order, levels)
        assert s["dv_min_v"] == -0.21 and s["dv_max_v"] == 0.25
        assert s["share_above"] == 0.25 and s["share_below"] == 0.25 and s["unlocked"] == 1
        assert s["bands"] == [11, 12, 13]
    with pytest.raises(ValueError):
        bench.spread_summary([], levels)
    with pytest.raises(ValueError):
        bench.spread_linear(params, {"rows": rows[3:], "temp_c": 27.0}, [3] * 32, 1.0)


def _cold_rows(temp, times, verify=(), unlocked=()):
    """A vtune_spread result at TEMP: one row a lock time, N = 23.4 + 0.01 k; rows at VERIFY's indices
    verified band 0, at UNLOCKED's did not lock."""
    rows = []
    for k, us in enumerate(times):
        r = {"n": round(23.4 + 0.01 * k, 4), "band": k, "locked": k not in unlocked, "verify": int(k in verify),
             "searches": 1, "dv": 0.0}
        if r["locked"]:
            r["lock_us"] = us
        rows.append(r)
    return {"temp_c": temp, "rows": rows}


def test_cold_lock_is_the_longest_over_every_n_and_temperature_in_either_order():
    """The longest of 36.41, 39.23 and 36.41 us at -40 C and 36.41 and 37.0 us at 105 C is -40 C's 39.23
    at N = 23.41, a band-0 verify; the reset ratio's own start counts too; any order gives the same."""
    cold = _cold_rows(-40.0, [36.41, 39.23, 36.41], verify=(1,))
    hot = _cold_rows(105.0, [36.41, 37.0])
    reset = {"n": 24.3, "temp_c": -40.0, "lock_us": 36.41, "verify": 0, "searches": 1}
    for spreads in ([cold, hot], [hot, cold], [dict(cold, rows=cold["rows"][::-1]), hot]):
        w = bench.cold_lock_worst(spreads, reset)
        assert w["lock_us"] == 39.23 and w["n"] == 23.41 and w["temp_c"] == -40.0
        assert w["path"] == "band 0 verified, six windows" and w["unlocked"] == []
    per = {t["temp_c"]: t for t in bench.cold_lock_worst([cold, hot], reset)["per_temp"]}
    assert per[-40.0]["verify_count"] == 1 and per[-40.0]["verify_lock_us"] == 39.23 and per[-40.0]["top_count"] == 1
    assert per[105.0]["lock_us"] == 37.0 and per[105.0]["n"] == 23.41 and per[105.0]["path"] == "five windows"
    assert per[105.0]["verify_count"] == 0 and math.isnan(per[105.0]["verify_lock_us"])
    # the reset ratio's start longer than every N of the sweep: it is the figure
    long_reset = dict(reset, lock_us=39.5, searches=2)
    w = bench.cold_lock_worst([cold, hot], long_reset)
    assert w["lock_us"] == 39.5 and w["n"] == 24.3 and "2 passes" in w["path"]
    lines = bench.cold_lock_lines("fast", bench.cold_lock_worst([cold, hot], reset), reset)
    assert "longest 39.2300 us at N = 23.4100, -40 C (band 0 verified, six windows)" in lines[0]
    assert any("at 105 C (fast): longest 37.0000 us" in x and "band 0 verified at none" in x for x in lines)
    assert "N = 24.300000 (the registers' reset ratio) at -40 C (fast): 36.4100 us" in lines[-1]


def test_cold_lock_without_lock_is_inf_and_a_garbled_row_raises():
    cold = _cold_rows(-40.0, [36.41, 39.23, 36.41], unlocked=(2,))
    w = bench.cold_lock_worst([cold, _cold_rows(105.0, [36.41])], None)
    assert w["lock_us"] == math.inf and w["unlocked"] == [(23.42, -40.0)] and w["n"] == 23.42
    assert "1 runs without lock (N = 23.4200 at -40 C)" in bench.cold_lock_lines("slow", w, None)[0]
    reset = {"n": 24.3, "temp_c": 27.0, "lock_us": math.nan, "verify": 0, "searches": 1}
    assert bench.cold_lock_worst([_cold_rows(27.0, [36.41])], reset)["lock_us"] == math.inf
    bad = _cold_rows(27.0, [36.41, math.nan])
    with pytest.raises(ValueError, match="lock_us"):
        bench.cold_lock_worst([bad], None)
    missing = _cold_rows(27.0, [36.41])
    del missing["rows"][0]["lock_us"]
    with pytest.raises(KeyError):
        bench.cold_lock_worst([missing], None)
    with pytest.raises(ValueError):
        bench.cold_lock_worst([{"temp_c": 27.0, "rows": []}], None)
    with pytest.raises(ValueError):
        bench.cold_lock_worst([], None)


def test_a_cold_start_that_verifies_band_0_takes_one_window_more():
    """On the synthetic oscillator N = 23.4 (3.51 GHz) searches in five windows; with every band 5.1%
    faster (band 0 then 3.512 GHz at vmid, band 1 0.42% above it) each trial counts fast, band 0 is
    verified and chosen, and the lock comes exactly one window (S + M cycles) later; the spread's rows
    carry the path."""
    lt = bench._twin()
    params = synthetic()
    base = bench.cold_start(params, nint=23, frac=419430)
    fast = copy.deepcopy(params)
    fast["vco"]["f_hz"] = [[[1.051 * f for f in row] for row in band] for band in fast["vco"]["f_hz"]]
    ver = bench.cold_start(fast, nint=23, frac=419430)
    assert (base["verify"], ver["verify"], base["searches"], ver["searches"]) == (0, 1, 1, 1)
    assert ver["band"] == 0 and ver["cal_fail"] == 0
    assert ver["first_lock_cycle"] - base["first_lock_cycle"] == lt.SB_S + lt.SB_M
    sp = bench.vtune_spread(fast, n_values=[23.4])
    assert sp["rows"][0]["verify"] == 1 and sp["rows"][0]["lock_us"] == pytest.approx(ver["lock_us"])


# ------------------------------------------------------------------ the blocks through the temperature

def _with_ends(params, order=(-40, 105)):
    ends = {}
    for t in order:
        e = {k: copy.deepcopy(params[k]) for k in ("pump", "filter", "bias", "loads", "preset")}
        scale, vthi, ov = (1.3, 0.82, 400e-12) if t == -40 else (0.8, 0.78, 500e-12)
        e["pump"]["i_up_a"] = [[scale * x for x in row] for row in e["pump"]["i_up_a"]]
        e["pump"]["i_dn_a"] = [[scale * x for x in row] for row in e["pump"]["i_dn_a"]]
        e["pump"]["overlap_s"] = ov
        e["bias"]["vthi_v"] = vthi
        ends[f"{t}"] = e
    return dict(params, temp_ends=ends)


def test_the_blocks_follow_the_temperature_between_their_measurements():
    """Pump currents 1.3 times at -40 C and 0.8 times at 105 C, vthi 0.82 and 0.78 V (0.8 at 27 C),
    overlap 400 and 500 ps (470 at 27 C): linear between, held beyond, in either order of the ends."""
    base = synthetic()
    up27 = np.array(base["pump"]["i_up_a"])
    for order in ((-40, 105), (105, -40)):
        params = _with_ends(base, order)
        for temp, scale, vthi, ov in ((27.0, 1.0, 0.8, 470e-12), (-40.0, 1.3, 0.82, 400e-12), (105.0, 0.8, 0.78, 500e-12),
                                      (-6.5, 1.15, 0.81, 435e-12), (66.0, 0.9, 0.79, 485e-12), (-60.0, 1.3, 0.82, 400e-12)):
            up, dn, lv = bench.blocks_at(params, temp)
            assert np.allclose(up, scale * up27, rtol=1e-12, atol=0), temp
            assert lv["vthi"] == pytest.approx(vthi, abs=1e-12) and lv["overlap"] == pytest.approx(ov, rel=1e-12)
            assert lv["vmid"] == 0.6 and lv["vtlo"] == 0.4
    # without ends: the corner's own at every temperature
    up, _, lv = bench.blocks_at(base, -40.0)
    assert np.allclose(up, up27) and lv["vthi"] == 0.8


def test_a_cold_start_and_a_ramp_take_the_blocks_of_their_temperature():
    params = _with_ends(synthetic())
    up27 = np.array(params["pump"]["i_up_a"])
    cs = bench.cold_start(params, temp_c=-40.0)
    assert np.allclose(cs["tables"][0], 1.3 * up27) and cs["model"].cfg[pm.CF_VTHI] == pytest.approx(0.82)
    dr = bench.drift_run(params, ncyc=100_000, t0=-40.0, t1=105.0)
    # the last update, TEMP_EVERY cycles before the end: at -40 + 145 (1 - 1000/100000) = 103.55 C
    a = (103.55 - 27) / 78
    assert np.allclose(dr["up_end"], (1 - 0.2 * a) * up27, rtol=1e-6, atol=0)
    assert dr["levels_end"]["vthi"] == pytest.approx(0.8 - 0.02 * a, abs=1e-6)
    assert dr["levels_end"]["overlap"] == pytest.approx(470e-12 + 30e-12 * a, rel=1e-6)


def test_a_temperature_end_on_another_grid_or_short_of_a_code_is_refused():
    params = _with_ends(synthetic())
    short = copy.deepcopy(params)
    pump = short["temp_ends"]["-40"]["pump"]
    pump["icp_codes"], pump["i_up_a"], pump["i_dn_a"] = pump["icp_codes"][:8], pump["i_up_a"][:8], pump["i_dn_a"][:8]
    assert list(bench.temperature_tables(short)[4]) == [1] * 8 + [0] * 8
    with pytest.raises(ValueError, match="pump code 12"):
        bench.cold_start(short, regs={"icp_table": [12] * 32})
    grid = copy.deepcopy(params)
    pump = grid["temp_ends"]["105"]["pump"]
    pump["vout_v"] = [v + 0.01 for v in pump["vout_v"]]
    with pytest.raises(ValueError, match="vout grid"):
        bench.temperature_tables(grid)


# ------------------------------------------------------------------ the loop bench's start from the band search

def test_search_preset_is_the_logic_s_band_nearest_its_target_and_the_voltage_there():
    """Known answer: the twin's search ends on the band whose frequency at vmid is nearest N f_ref (the
    synthetic bands lie 0.42% apart, and the count resolves 0.2%), at the middle fine code, with the pump
    code of the logic's band-to-icp table, and vtune where that band reaches N f_ref; a colder start
    picks its own band (the synthetic curves fall 40 ppm/K)."""
    lt = bench._twin()
    params = synthetic()
    p = pm.Params(params)
    target = (bench.NINT + bench.FRAC / 2 ** bench.W) * p.fref
    for temp in (27.0, -40.0, 105.0):
        got = bench.search_preset(params, temp_c=temp)
        f_mid = [float(p.vco.freq(b, p.vco.fine_mid, params["bias"]["vmid_v"], temp)) for b in range(32)]
        assert got["band"] == int(np.argmin([abs(f - target) for f in f_mid]))
        assert got["fine"] == p.vco.fine_mid and got["icp"] == int(lt.ICP_TABLE[got["band"]])
        assert got["vtune"] == pytest.approx(p.vco.vtune_for(got["band"], got["fine"], target, temp), abs=1e-9)
        assert float(p.vco.freq(got["band"], got["fine"], got["vtune"], temp)) == pytest.approx(target, rel=1e-9)
        assert 10 < got["lock_us"] < 40
    assert bench.search_preset(params, temp_c=-40.0)["band"] != bench.search_preset(params, temp_c=105.0)["band"]


def test_search_preset_fails_where_the_search_or_its_input_fails():
    slow = synthetic()
    slow["vco"]["f_hz"] = [[[0.9 * x for x in row] for row in t] for t in slow["vco"]["f_hz"]]
    with pytest.raises(ValueError, match="band search failed"):
        bench.search_preset(slow)
    no_preset = synthetic()
    no_preset.pop("preset")
    with pytest.raises(ValueError, match="preset"):
        bench.search_preset(no_preset)
