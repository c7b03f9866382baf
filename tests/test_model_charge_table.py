"""Tests of the loop model's charge table (model/pll_model.py ChargeTable, the detector and pump set by the
measured charge against offset) and of the model bench's gain from it (model/bench.py detector_gain), on
the synthetic parameters of tests/test_model.py."""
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

NEAR = 100e-12
OFFSETS = np.array([-1200, -700, -400, -250, -150, -100, -50, -20, 0, 20, 50, 100, 150, 250, 400, 700, 1200]) * 1e-12
HOLD = 0.6


def with_table(params, extra=None, codes=(3, 4), hold=HOLD):
    """PARAMS with a charge table at CODES: the model's own charge at each offset (Pump.q_model with the
    output at HOLD, a voltage or one a point) plus EXTRA(code, offsets) (C)."""
    out = copy.deepcopy(params)
    pump = pm.Pump(out["pump"])
    hold = np.broadcast_to(np.asarray(hold, float), OFFSETS.shape)
    rows = [pump.q_model(float(c), OFFSETS, hold) + (0.0 if extra is None else extra(c, OFFSETS)) for c in codes]
    out["pump"]["charge_table"] = {"icp_codes": list(codes), "vout_v": [hold.tolist()] * len(codes),
                                   "offset_s": [OFFSETS.tolist()] * len(codes), "charge_c": [r.tolist() for r in rows]}
    return out


def test_a_table_of_the_models_own_pulses_gives_the_same_run_bit_for_bit():
    params = synthetic()
    same = with_table(params)
    assert np.all(pm.Params(same).pump.table.residual(3) == 0.0)
    runs = []
    for p in (params, same):
        m = pm.LoopModel(p, 24, 314573, 20, vtune0=0.55, first_ref_s=-0.2e-9)
        m.set_codes(21, 16, 3, 0, 0)
        runs.append(m.run(3000, record_fb=9000))
    for key in ("te_s", "vtune_v", "phase_error_s", "fb_times_s", "te_min_s", "te_max_s"):
        assert np.array_equal(runs[0][key], runs[1][key], equal_nan=True), key
    # the cold start and its band search with the logic's twin, the table's codes and the scaled others
    a, b = bench.cold_start(params), bench.cold_start(same)
    assert math.isfinite(a["lock_us"])
    assert a["cycles"] == b["cycles"] and a["lock_us"] == b["lock_us"]
    for key in ("t", "vt", "te", "icp"):
        assert np.array_equal(a["trace"][key], b["trace"][key]), key


def one_pair(params, first_ref_s, ncyc):
    """The filter's total charge (C, on its loaded capacitors) after NCYC periods from a start whose first
    pair of edges is ref at FIRST_REF_S against fb at 0 (pin offset FIRST_REF_S), the VCO 1% slow so
    that the next fb edge comes after the last period's closing reference edge."""
    p = pm.Params(params)
    pre = pm.pick_preset(p, 24 * 0.99)
    m = pm.LoopModel(params, 24, 1, 20, vtune0=pre["vtune"], first_ref_s=first_ref_s)
    m.set_codes(pre["band"], pre["fine"], 3, 0, 0)
    out = m.run(ncyc, record_fb=8)
    f = m.filter
    assert out["fb_edges"][-1] == 0                       # no fb edge in the last period: one pair alone
    return f.c1 * m.sf[pm.SF_X0] + f.c2 * m.sf[pm.SF_X1] + f.c3 * m.sf[pm.SF_X2]


@pytest.mark.parametrize("k, ncyc", [(7, 1), (9, 2)])       # ref 20 ps first (up), fb 20 ps first (down)
@pytest.mark.parametrize("bump", [+1.3e-15, -0.8e-15])
def test_a_bump_in_the_table_moves_that_cycles_charge_by_the_bump(k, ncyc, bump):
    params = synthetic()
    dt = OFFSETS[k]

    def extra(code, x):
        return np.where(x == dt, bump, 0.0)
    bumped = with_table(params, extra)
    plain = with_table(params)
    # the pair's pin offset is ref minus fb: ref at dt after the fb edge at t = 0
    q0 = one_pair(plain, dt, ncyc)
    q1 = one_pair(bumped, dt, ncyc)
    assert q1 - q0 == pytest.approx(bump, rel=1e-6)
    # half way to the next point the bump counts half
    mid = 0.5 * (OFFSETS[k] + OFFSETS[k + 1])
    q2 = one_pair(bumped, mid, ncyc if mid < 0 else 2)
    q3 = one_pair(plain, mid, ncyc if mid < 0 else 2)
    assert q2 - q3 == pytest.approx(0.5 * bump, rel=1e-6)


def test_the_table_sets_the_charge_beyond_its_ends_with_the_models_own_slope():
    params = with_table(synthetic(), lambda c, x: 2e-15 + 0.05 * np.maximum(-x, 0) * 1e-3)
    t = pm.Params(params).pump.table
    pump = pm.Pump(params["pump"])
    end = t.charge(3, OFFSETS[0])
    beyond = t.charge(3, OFFSETS[0] - 300e-12)
    iu, _ = pump.currents(3, HOLD)
    assert beyond - end == pytest.approx(iu * 300e-12, rel=1e-9)
    assert t.charge(3, OFFSETS[3]) == pytest.approx(float(pump.q_model(3, OFFSETS[3], HOLD)) + 2e-15
                                                    + 0.05e-3 * 250e-12, rel=1e-12)


def test_each_point_at_its_own_output_voltage():
    # the filter's input moves with each point's own charge: the table's voltages, 0.75 V at the far
    # up end to 0.45 V at the far down end; at each point's voltage the model gives the point's charge
    volts = HOLD - 0.125 * OFFSETS / 1e-9
    params = with_table(synthetic(), lambda c, x: 1e-15 * np.exp(-(x / 100e-12) ** 2), hold=volts)
    t = pm.Params(params).pump.table
    q = np.array(params["pump"]["charge_table"]["charge_c"][0])
    assert np.allclose(t.charge(3, OFFSETS, volts), q, rtol=0, atol=1e-24)
    assert np.allclose(t.r[0], 1e-15 * np.exp(-(OFFSETS / 100e-12) ** 2), rtol=0, atol=1e-24)
    assert t.v0 == [HOLD, HOLD]
    # referred to v0 the far points take the currents at v0: the slope at v0 is the DC current there
    pump = pm.Pump(params["pump"])
    iu, _ = pump.currents(3, HOLD)
    far = t.charge(3, OFFSETS[:2], HOLD)
    assert (far[0] - far[1]) / (OFFSETS[1] - OFFSETS[0]) == pytest.approx(iu, rel=1e-9)


def test_codes_between_and_beyond_the_rows():
    params = with_table(synthetic(), lambda c, x: (c - 2) * 1e-15 * np.ones_like(x), codes=(3, 5))
    t = pm.Params(params).pump.table
    assert np.allclose(t.residual(3), 1e-15, rtol=1e-9) and np.allclose(t.residual(5), 3e-15, rtol=1e-9)
    assert np.allclose(t.residual(4), 2e-15, rtol=1e-9)            # linear in the code between rows
    pump = pm.Pump(params["pump"])
    scale = sum(pump.currents(7, HOLD)) / sum(pump.currents(5, HOLD))
    assert np.allclose(t.residual(7), 3e-15 * scale, rtol=1e-9)    # beyond: scaled by the mean current
    assert scale == pytest.approx(8 / 6, rel=0.02)


def broken(mutate):
    params = with_table(synthetic())
    mutate(params["pump"]["charge_table"])
    return params


@pytest.mark.parametrize("mutate, words", [
    (lambda t: t["charge_c"][0].reverse(), "does not fall"),                         # rising in the offset
    (lambda t: t["charge_c"][0].__setitem__(9, t["charge_c"][0][7]), "does not fall"),  # a fold near zero
    (lambda t: t["offset_s"].__setitem__(0, t["offset_s"][0][::-1]), "do not rise"),  # falling offsets
    (lambda t: t["charge_c"][1].__setitem__(4, float("nan")), "not finite"),
    (lambda t: t["offset_s"].__setitem__(0, [x + 2e-9 for x in t["offset_s"][0]]), "through zero"),
    (lambda t: t["charge_c"].pop(), "one row"),
    (lambda t: t.pop("vout_v"), "exactly"),
    (lambda t: t["charge_c"][0].pop(), "one length"),
    (lambda t: t["icp_codes"].__setitem__(1, 16), "outside the measured codes"),
])
def test_a_falling_or_garbled_table_fails_with_the_points_printed(mutate, words):
    with pytest.raises(ValueError, match=words) as err:
        pm.Params(broken(mutate))
    if words in ("does not fall", "do not rise", "not finite"):
        assert " ps " in str(err.value) and " fC" in str(err.value)


def test_detector_gain_reads_the_near_and_far_slopes():
    # 30 % more charge a picosecond within +-100 ps: an extra -0.3 i dt near zero, flat beyond 150 ps
    def extra(code, x):
        i = 25e-6 * (code + 1)
        return -0.3 * i * np.clip(x, -150e-12, 150e-12)
    params = with_table(synthetic(), extra)
    g = bench.detector_gain(params, [3] * 32)
    pump = pm.Pump(params["pump"])
    for c in g["codes"]:
        iu, idn = pump.currents(c["icp"], HOLD)
        i = 25e-6 * (c["icp"] + 1)
        # near: the model's own slope is i_up below zero and i_dn above; the points within 100 ps
        assert c["near_a"] == pytest.approx(0.5 * (iu + idn) + 0.3 * i, rel=0.02)
        assert c["far_neg_a"] == pytest.approx(iu, rel=1e-9) and c["far_pos_a"] == pytest.approx(idn, rel=1e-9)
        assert c["near_over_far"] > 1.25
    for b in g["bands"]:
        assert b["near_a"] > b["icp_a"] and b["bw_near_hz"] > b["bw_hz"]
        assert b["icp_a"] < b["lock_a"] < b["near_a"] and b["bw_hz"] < b["bw_lock_hz"] < b["bw_near_hz"]
    # in lock the modulator spreads the offsets beyond the bend: the mean slope lies between the two
    lk = g["lock"]
    assert 0 < lk["near_share"] < 1 and lk["offset_span_s"][0] < -NEAR < NEAR < lk["offset_span_s"][1]
    c3 = g["codes"][0]
    assert c3["far_a"] < lk["mean_a"] < c3["near_a"] and lk["icp"] == 3
    # no table: the bench's figures cannot be made
    with pytest.raises(ValueError, match="charge_table is missing"):
        bench.detector_gain(synthetic(), [3] * 32)
    assert any("near lock" in line and "uA/rad" in line for line in bench.gain_lines(g))


def test_the_hold_ends_within_the_period_and_samples_te():
    params = with_table(synthetic(), lambda c, x: 3e-15 * np.ones_like(x))
    m = pm.LoopModel(params, 24, 314573, 20, vtune0=0.55, first_ref_s=-0.1e-9)
    m.set_codes(21, 16, 3, 0, 0)
    m.run(200)
    assert m.pxs[0] > 1e300 and m.pxs[1] == 0.0            # each hold ended before its period did
    assert math.isfinite(m.te_s)
