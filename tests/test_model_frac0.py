"""Tests of the model bench's loop at N = 24.0 (frac 0: model/bench.py charge_zero, frac0_view and their
place in model_figures' bw_mhz and pm_deg), on the synthetic parameters of tests/test_model.py with charge
tables made here."""
import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import bench  # noqa: E402
import loop_design as ld  # noqa: E402
import pll_model as pm  # noqa: E402
from test_model import synthetic  # noqa: E402
from test_model_charge_table import with_table  # noqa: E402

TABLE = [3] * 32


def matched():
    return pm.matched_pump(synthetic())


def dc(params, code=3, v=0.6):
    return 0.5 * sum(pm.Pump(params["pump"]).currents(float(code), v))


def table(extra=None):
    """A charge table on the matched pump: the model's own pulses, -I dt through zero, plus EXTRA(code, dt)."""
    return with_table(matched(), extra=extra)


def steep(ratio, half=25e-12, offset=0.0):
    """EXTRA: the slope RATIO times the DC current within +-HALF of zero, and a constant charge OFFSET (C)."""
    i = dc(matched())
    return lambda code, dt: -(ratio - 1) * i * np.clip(dt, -half, half) + offset


def test_the_zero_lies_on_the_side_the_charge_offset_puts_it():
    """-I dt + q0 is zero at dt0 = q0 / I: a positive charge (up) moves the lock to fb first (dt0 > 0), a
    negative one to ref first; the slope there is I."""
    i = dc(matched())
    for q0 in (+1.5e-15, -1.5e-15):
        dt0, slope = bench.charge_zero(table(lambda code, dt, q0=q0: q0 + 0 * dt), 3, 0.6)
        assert dt0 == pytest.approx(q0 / i, rel=1e-6) and np.sign(dt0) == np.sign(q0)
        assert slope == pytest.approx(i, rel=1e-6)
    dt0, slope = bench.charge_zero(table(), 3, 0.6)
    assert abs(dt0) < 1e-17 and slope == pytest.approx(i, rel=1e-6)


def test_the_local_slope_at_the_zero_sets_the_bandwidth_at_frac_0():
    """A table twice as steep within +-25 ps of zero as far out: the gain at N = 24.0 is twice the DC
    current (the far slope), and bw and pm are the loop's with that gain; the straight table gives the
    DC current's; and the in-lock figures at 24.3 keep their own gain."""
    straight = bench.frac0_view(table(), TABLE)
    bent = bench.frac0_view(table(steep(2.0)), TABLE)
    assert straight["slope_over_dc"] == pytest.approx(1.0, rel=1e-3)
    assert bent["slope_over_dc"] == pytest.approx(2.0, rel=1e-3)
    assert bent["icp_a"] == pytest.approx(2 * straight["icp_a"], rel=1e-3)
    p = pm.as_params(table())
    pre = pm.pick_preset(p, 24.0)
    assert (bent["band"], bent["vtune"], bent["n"]) == (pre["band"], pre["vtune"], 24.0)
    vals = ld.with_loads(p.filter.values(), *p.loads.at(pre["vtune"]))
    want = ld.closed_loop_bw(2 * straight["icp_dc_a"], bent["kvco_hz_per_v"], 24.0, vals)
    assert bent["bw_hz"] == pytest.approx(want, rel=1e-3)
    assert bent["bw_hz"] > 1.5 * straight["bw_hz"] and bent["pm_deg"] != pytest.approx(straight["pm_deg"], abs=0.5)
    assert straight["bw_hz"] == pytest.approx(pm.linear_view(p, pre["band"], pre["vtune"], 3, 24.0)["bw_hz"], rel=1e-3)


def test_a_table_without_a_zero_in_range_or_without_a_table_raises():
    for q0 in (+200e-15, -200e-15):              # beyond I x 1.2 ns: one sign over every offset
        with pytest.raises(ValueError, match="no zero of charge"):
            bench.charge_zero(table(lambda code, dt, q0=q0: q0 + 0 * dt), 3, 0.6)
    with pytest.raises(ValueError, match="charge_table is missing"):
        bench.charge_zero(synthetic(), 3, 0.6)
    with pytest.raises(ValueError, match="charge_table is missing"):
        bench.frac0_view(synthetic(), TABLE)


def test_at_another_temperature_the_slope_s_ratio_takes_the_dc_currents_there():
    import blocks
    params = table(steep(2.0))
    cold = copy.deepcopy({k: params[k] for k in ("pump", "filter", "bias", "loads")})
    del cold["pump"]["charge_table"]
    cold["pump"]["i_up_a"] = [[1.33 * x for x in row] for row in cold["pump"]["i_up_a"]]
    cold["pump"]["i_dn_a"] = [[1.33 * x for x in row] for row in cold["pump"]["i_dn_a"]]
    params["temp_ends"] = {"-40": cold}
    at = blocks.at_temperature(params, -40.0)
    r = bench.frac0_view(params, TABLE, temp_c=-40.0, at=at)
    here = bench.frac0_view(params, TABLE)
    assert r["slope_over_dc"] == pytest.approx(2.0, rel=1e-3) and r["temp_c"] == -40.0
    assert r["icp_a"] == pytest.approx(2.0 * r["icp_dc_a"], rel=1e-3)
    assert r["icp_dc_a"] == pytest.approx(1.33 * here["icp_dc_a"], rel=0.02)
    assert r["bw_hz"] > here["bw_hz"]


def test_model_figures_print_the_frac0_values_under_bw_and_pm(tmp_path, capsys):
    """The values at N = 24.0 come after the covering bands' under the same names, each with a comment
    line that gives its place in the lists; the covering bands' values stay as they were."""
    plain = table()
    params = table(steep(2.4))
    figs = bench.model_figures(params, tmp_path, drift_cycles=20000, spread_n=[24.0], spread_ends=False)
    out = capsys.readouterr().out
    log = json.loads((tmp_path / "model_log.json").read_text())
    n = len(bench.loop_dynamics(params, list(bench._twin().ICP_TABLE), gain_ratio=log["gain_ratio"]))
    rows = log["frac0"]
    assert len(rows) >= 1 and rows[0]["source"] == "preset" and rows[0]["slope_over_dc"] == pytest.approx(2.4, rel=1e-3)
    assert len(figs["bw_mhz"]) == n + len(rows) == len(figs["pm_deg"])
    for k, r in enumerate(rows):
        assert figs["bw_mhz"][n + k] == pytest.approx(r["bw_hz"] / 1e6, rel=1e-12)
        assert figs["pm_deg"][n + k] == pytest.approx(r["pm_deg"], rel=1e-12)
        assert f"value {n + k + 1} of each list" in out
    assert "# loop at N = 24.0 (frac 0, 3.6000 GHz" in out
    # the straight table's value at 24.0 is far lower: the bend alone raised it
    assert rows[0]["bw_hz"] > 1.5 * bench.frac0_view(plain, list(bench._twin().ICP_TABLE))["bw_hz"]
