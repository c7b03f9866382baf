"""benches/loop.py's own measurements: the output time error against an ideal clock, the step
comparison with the model, the start (the modulator's lead, the net phase error and its floor, the
reference receiver's delay, the start run's stop at fb's first edge) and the run's length (known
answers, a factor of 2, a sign, missing input)."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

F_IDEAL = loop.N_RATIO * loop.FREF


def clock(t_end, te):
    """Rising edges of a clock at F_IDEAL whose time error is te(t) (s)."""
    k = np.arange(int(t_end * F_IDEAL))
    ideal = k / F_IDEAL
    return ideal + te(ideal)


def test_output_te_of_a_late_clock():
    # a clock that slides late by 100 ps over 1 us
    edges = clock(1e-6, lambda t: 100e-12 * t / 1e-6)
    at = np.array([0.25e-6, 0.5e-6, 0.9e-6])
    te = loop.output_te(edges, 0.0, at)
    assert np.allclose(te, 100e-12 * at / 1e-6, atol=0.05e-12)       # positive: late


def test_output_te_is_zero_at_the_start_edge():
    edges = clock(1e-6, lambda t: 30e-12 + 0 * t)
    te = loop.output_te(edges, 0.5e-9, np.array([0.6e-6]))
    assert abs(te[0]) < 0.01e-12


def test_output_te_fails_on_a_missing_edge():
    edges = clock(0.2e-6, lambda t: 0 * t)
    edges = np.delete(edges, 100)
    with pytest.raises(SystemExit):
        loop.output_te(edges, 0.0, np.array([0.1e-6]))


def test_step_error_known_answer_and_factor_two():
    t = np.linspace(0, 1e-6, 151)
    model = 1e-9 * (1 - np.exp(-t / 2e-7))
    tr = model + 50e-12 * np.sin(2 * np.pi * t / 1e-6)       # 50 ps off at most: 5% of a 1 ns step
    pct, diff = loop.step_error_pct(t, tr, t, model, 1e-9)
    assert pct == pytest.approx(5.0, abs=0.05)
    pct2, _ = loop.step_error_pct(t, tr, t, model, 0.5e-9)    # half the step: twice the share
    assert pct2 == pytest.approx(10.0, abs=0.1)
    # the sign of the difference is kept in diff, the figure is its largest magnitude
    pct3, diff3 = loop.step_error_pct(t, model - 50e-12 * np.sin(2 * np.pi * t / 1e-6), t, model, 1e-9)
    assert pct3 == pytest.approx(pct) and np.allclose(diff3, -diff)


def test_step_error_is_a_share_of_the_size_of_a_negative_step():
    t = np.linspace(0, 1e-6, 151)
    model = -0.6e-9 * (1 - np.exp(-t / 2e-7))
    tr = model + 30e-12 * np.sin(2 * np.pi * t / 1e-6)
    pct, _ = loop.step_error_pct(t, tr, t, model, -0.6e-9)               # 30 ps of a 600 ps step
    assert pct == pytest.approx(5.0, abs=0.05)
    net, _ = loop.step_error_pct(t, tr, t, model, -0.27e-9)              # against a net of 270 ps
    assert net == pytest.approx(100 * 30 / 270, abs=0.05)
    with pytest.raises(ValueError):
        loop.step_error_pct(t, tr, t, model, float("nan"))


def test_within_grid_and_the_model_s_curve():
    grid = [0.60, 0.62, 0.64, 0.66, 0.68, 0.70, 0.72]
    loop.within_grid(np.array([0.61, 0.65, 0.71]), grid, "a run")
    with pytest.raises(ValueError, match="outside"):
        loop.within_grid(np.array([0.61, 0.73]), grid, "a run")
    with pytest.raises(ValueError, match="outside"):
        loop.within_grid(np.array([0.59, 0.65]), grid, "a run")
    with pytest.raises(ValueError):
        loop.within_grid(np.array([]), grid, "a run")
    vt = [0.3, 0.45, 0.6, 0.75, 0.9]
    params = {"fref_hz": 150e6, "temp_c": 27.0,
              "vco": {"temps_c": [27.0], "bands": [11], "vtune_v": vt, "f_hz": [[[3.6e9 + 0.1e9 * (v - 0.6) for v in vt]]],
                      "fine_mid": 16, "fine_hz": [1e6 * (k - 16) for k in range(32)], "fine_codes": [15, 17]},
              "pump": {"icp_codes": [1, 2], "vout_v": [0.3, 0.9], "i_up_a": [[1e-5, 1e-5], [2e-5, 2e-5]],
                       "i_dn_a": [[1e-5, 1e-5], [2e-5, 2e-5]], "overlap_s": 4e-10},
              "filter": {"r1_ohm": 1e4, "c1_f": 1e-12, "c2_f": 1e-10, "r3_ohm": 1e4, "c3_f": 1e-12},
              "bias": {"vmid_v": 0.6, "vthi_v": 0.7, "vtlo_v": 0.5},
              "loads": {"vtune_v": [0.3, 0.9], "band": 11, "c_vco_f": [3e-13] * 2, "c_vtune_f": [2e-14] * 2,
                        "c_in_f": [2e-13] * 2}}
    curve = loop.curve_of(params, 11, 16)
    assert np.allclose(curve(np.array([0.6, 0.7])), [3.6e9, 3.61e9], rtol=1e-9)
    assert loop.curve_of(params, 11, 17)(0.6) == pytest.approx(3.601e9, rel=1e-9)     # one fine unit up
    assert loop.curve_of(params, 11, 31)(0.6) == pytest.approx(3.615e9, rel=1e-9)     # the top code


def test_step_error_needs_the_model_to_cover_the_run():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        loop.step_error_pct(t, t * 0, t[:5], t[:5] * 0, 1e-9)
    with pytest.raises(ValueError):
        loop.step_error_pct(t, t * 0, t, t * 0, 0.0)


def test_output_te_ignores_the_start_up_before_the_zero_edge():
    edges = clock(0.5e-6, lambda t: 0 * t)
    # a glitch (an extra edge) during the oscillator's start-up, before the first feedback edge
    glitchy = np.sort(np.concatenate([edges, [edges[2] + 0.1e-9]]))
    te = loop.output_te(glitchy, edges[10] + 1e-12, np.array([0.3e-6]))
    assert abs(te[0]) < 0.01e-12
    # the same glitch after it fails
    late = np.sort(np.concatenate([edges, [edges[500] + 0.1e-9]]))
    with pytest.raises(SystemExit):
        loop.output_te(late, edges[10] + 1e-12, np.array([0.3e-6]))


def test_output_te_follows_an_error_of_several_periods():
    # a 1 ns step response (about 3.6 output periods): counted edges, not rounded to the ideal grid
    edges = clock(1.2e-6, lambda t: 1e-9 * (1 - np.exp(-t / 2e-7)))
    at = np.array([0.1e-6, 0.4e-6, 1.0e-6])
    te = loop.output_te(edges, 0.0, at)
    # (interpolated at the output edges, which lag the ideal ones by the error: a few ps here)
    assert np.allclose(te, 1e-9 * (1 - np.exp(-at / 2e-7)), atol=3e-12)


# ---------------------------------------------------------------- the start and the run's length

def test_mash_lead_known_answer_and_scale():
    f = loop.N_RATIO * loop.FREF
    lead = loop.mash_lead(f)
    # out of reset the first periods are 24 against 24.3: fb gains 0.3 periods a cycle, then settles
    assert lead == pytest.approx(329.2e-12, abs=0.2e-12)
    assert loop.mash_lead(2 * f) == pytest.approx(lead / 2, rel=1e-9)       # a factor of 2 in time
    assert lead > 0                                                          # fb ahead (it leads)


def test_start_net_sums_the_step_and_the_lead_and_fails_short():
    assert loop.start_net(-600e-12, 329e-12) == pytest.approx(-271e-12)       # fb behind: the net negative
    assert loop.start_net(300e-12, 329e-12) == pytest.approx(629e-12)
    assert loop.start_net(1.07e-9, 329e-12) == pytest.approx(1.399e-9)
    with pytest.raises(ValueError):
        loop.start_net(-65e-12, 329e-12)               # a net of 264 ps, but a reference step of 65 ps alone
    with pytest.raises(ValueError):
        loop.start_net(-300e-12, 329e-12)              # a step of 300 ps, but a net of 29 ps
    with pytest.raises(ValueError):
        loop.start_net(-570e-12, 329e-12)              # a net of -241 ps: under 250 in size
    with pytest.raises(ValueError):
        loop.start_net(float("nan"), 329e-12)


def test_the_bench_s_own_start_meets_its_floors():
    lead = loop.mash_lead(loop.N_RATIO * loop.FREF)
    net = loop.start_net(loop.STEP_TARGET, lead)
    assert abs(loop.STEP_TARGET) >= loop.STEP_MIN + 5e-12 and abs(net) >= loop.NET_MIN + 5e-12   # room for placement


def test_run_cycles_is_the_prediction_plus_the_margin_rounded_up():
    assert loop.run_cycles(560e-9, 120e-9) == 102          # 680 ns = 102 cycles exactly
    assert loop.run_cycles(561e-9, 120e-9) == 103          # a little more: one more cycle
    assert loop.run_cycles(280e-9, 120e-9) == 60           # half the time: about half the cycles
    for bad in (float("nan"), -1e-9, 0.0):
        with pytest.raises(ValueError):
            loop.run_cycles(bad)


def test_start_deck_stops_at_the_first_fb_edge_and_klu_is_optional():
    preset = {"band": 21, "fine": 8, "icp": 3, "vtune": 0.6}
    start = loop.deck("h.spice", "c.spice", preset, 1.0, loop.START_MAX, vdd=1.2, stop_at_fb=True)
    lines = start.splitlines()
    k = lines.index("stop when time > 0.2n when v(fb) < 0.3600")
    assert lines[k + 1].startswith("tran ") and lines[k + 2] == "delete all"
    assert lines[k + 3] == "stop when v(fb) > 0.6000" and lines[k + 4] == "resume"
    assert ".options klu" in lines
    main = loop.deck("h.spice", "c.spice", preset, 7e-9, 700e-9, vdd=1.14, klu=False)
    assert ".options klu" not in main.splitlines() and "stop when" not in main
    assert "tran 5.4054e-12 7.000000e-07 0 5.4054e-12" in main


def test_deck_writes_the_preset_voltage_on_a_microvolt_grid():
    # the fast corner's preset as two OpenBLAS kernels gave it from the same block measurements (the
    # host's, and OPENBLAS_CORETYPE=Prescott): 35 units in the last place apart, one deck for both
    preset = {"band": 11, "fine": 8, "icp": 4}
    decks = [loop.deck("h.spice", "c.spice", {**preset, "vtune": v}, 3.1e-9, 700e-9, vdd=1.26)
             for v in (0.6369823535088952, 0.6369823535088991)]
    assert decks[0] == decks[1]
    assert ".ic v(vtune)=0.636982 v(xpll.cpout)=0.636982 v(xpll.xlpf.z)=0.636982" in decks[0].splitlines()
    # a microvolt apart is another deck, rounded to the nearest microvolt
    other = loop.deck("h.spice", "c.spice", {**preset, "vtune": 0.6369826}, 3.1e-9, 700e-9, vdd=1.26)
    assert ".ic v(vtune)=0.636983 v(xpll.cpout)=0.636983 v(xpll.xlpf.z)=0.636983" in other.splitlines()


def test_receiver_delay_known_answer_and_failures():
    t = np.linspace(0, 2.5e-9, 2501)
    vdd = 1.2

    def edge(at):
        return vdd / (1 + np.exp(-(t - at) / 5e-12))        # crosses vdd/2 at `at`
    assert loop.receiver_delay(t, edge(1.0727e-9), vdd, 1e-9) == pytest.approx(72.7e-12, abs=0.05e-12)
    assert loop.receiver_delay(t, edge(1.145e-9), vdd, 1e-9) == pytest.approx(145e-12, abs=0.05e-12)
    with pytest.raises(ValueError):                          # no edge after the input's
        loop.receiver_delay(t, np.zeros_like(t), vdd, 1e-9)
    two = np.clip(edge(1.07e-9) - edge(1.5e-9) + edge(1.9e-9), 0, vdd)
    with pytest.raises(ValueError):                          # two edges: not the receiver's one
        loop.receiver_delay(t, two, vdd, 1e-9)
    with pytest.raises(ValueError):                          # an edge far too late for two inverters
        loop.receiver_delay(t, edge(1.9e-9), vdd, 1e-9)


def test_receiver_deck_loads_ref_in_as_the_loop_does(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pfd ref fb up upb dn dnb vdd vss\n.ends\n.subckt vtmon vtune vthi vtlo clk hi lo vdd vss\n.ends\n"
                     ".subckt bias pd vbn vbp vbtail vmid vthi vtlo vdd vss\n.ends\n")
    text = loop.receiver_deck("h.spice", cells, 1.2)
    assert "xpfd ref_in zero up upb dn dnb vddd 0 pfd" in text
    assert "xvtmon vmid vthi vtlo ref_in hi lo vddd 0 vtmon" in text
    assert "xrefi2 ref_in refb vdrv 0 sg13g2_inv_4" in text and "rref refsrc refa 50" in text
    assert "rshunt" not in text
    assert ".ic v(xpfd.au)={vdd} v(xpfd.bu)={vdd} v(xpfd.su)=0 v(xpfd.ad)={vdd} v(xpfd.bd)={vdd} v(xpfd.sd)=0" in text
    op = loop.receiver_deck("h.spice", cells, 1.2, op_only=True)
    assert loop.op_control(loop.RX_OP_DATA) in op and loop.RX_OP_DATA != loop.OP_DATA and "receiver.txt" not in op
    assert ".nodeset v(xpfd.up)=0.1" in loop.receiver_deck("h.spice", cells, 1.2, nodesets={"xpfd.up": 0.1})
    main = loop.deck("h.spice", cells, {"band": 21, "fine": 8, "icp": 3, "vtune": 0.6}, 7e-9, 1e-7)
    for line in ("rref refsrc refa 50", "xrefi1 refb refa vdrv 0 sg13g2_inv_2", "xrefi2 ref_in refb vdrv 0 sg13g2_inv_4"):
        assert line in main and line in text                  # the same receiver as the loop's


def test_detector_state_at_the_operating_point_and_idle_before_the_start():
    t = np.linspace(0, 8e-9, 801)
    low, high = np.zeros_like(t), np.full_like(t, 1.14)
    assert loop.detector_at_start(t, low, high, 1.14) == (False, True)       # DN left set
    assert loop.detector_at_start(t, high, low, 1.14) == (True, False)       # UP left set (the other order)
    with pytest.raises(ValueError):
        loop.detector_at_start(t[1:], low[1:], low[1:], 1.14)                 # no operating point
    dn = np.where(t < 0.5e-9, 1.14, 0.0)                                       # cleared at 0.5 ns
    loop.detector_idle(t, low, dn, 1.14, 1.05e-9, 7.8e-9)
    with pytest.raises(ValueError):
        loop.detector_idle(t, low, dn, 1.14, 0.0, 7.8e-9)                     # DN still set at the start
    pulse = np.where((t > 4e-9) & (t < 4.1e-9), 1.14, 0.0)
    with pytest.raises(ValueError):
        loop.detector_idle(t, pulse, low, 1.14, 1.05e-9, 7.8e-9)              # an UP pulse before the start
    with pytest.raises(ValueError):
        loop.detector_idle(t, low, low, 1.14, 9e-9, 9.5e-9)                   # no samples there


def test_the_clearing_pulse_rides_ahead_of_the_reference_train():
    preset = {"band": 21, "fine": 8, "icp": 3, "vtune": 0.6}
    plain = loop.deck("h.spice", "c.spice", preset, 7e-9, 1e-7)
    assert "vref refsrc 0 pulse(0 {vdd} 7.000000e-09" in plain and "vclr" not in plain
    cleared = loop.deck("h.spice", "c.spice", preset, 7e-9, 1e-7, clear_at=loop.CLEAR_AT,
                        extra_saves=loop.START_SAVES)
    assert "vref refsrc refclr pulse(0 {vdd} 7.000000e-09" in cleared
    assert "vclr refclr 0 pulse(0 {vdd} 5.000000e-11 40p 40p 1.000000e-09 1)" in cleared
    assert "save v(clk) v(ref_in) v(fb) v(vtune) i(vdda) i(vddd) v(xpll.up) v(xpll.dn)" in cleared
    assert loop.CLEAR_AT + loop.CLEAR_HIGH + 40e-12 < 3e-9                  # gone long before fb's first edge


def test_detector_nodes_of_the_initial_state_are_checked():
    cells = (".subckt pfd ref fb up upb dn dnb vdd vss\nXM1 au rst n1 vdd sg13_lv_pmos w=1u l=0.13u\n"
             "XM2 bu au vdd vdd sg13_lv_pmos w=1u l=0.13u\nXQ su bu vdd vss sg13g2_inv_2\n"
             "XM3 ad rst n2 vdd sg13_lv_pmos w=1u l=0.13u\nXM4 bd ad vdd vdd sg13_lv_pmos w=1u l=0.13u\n"
             "XQd sd bd vdd vss sg13g2_inv_2\n.ends\n"
             ".subckt tspc23 fin modin p fout modout vdd vss\nXMa an ya vdd vdd sg13_lv_pmos w=1u l=0.13u\n"
             "XMb bn yb vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    div = ".subckt div clk r3 r2 r1 r0 fb vdd vss\nXMq qn yr vdd vdd sg13_lv_pmos w=4u l=0.13u\n.ends div\n"
    loop.check_initial_state_nodes(cells, div)
    with pytest.raises(ValueError, match="su"):
        loop.check_detector_nodes(cells.replace("XQ su", "XQ sx"))
    with pytest.raises(ValueError, match="sd"):
        loop.check_initial_state_nodes(cells.replace("XQd sd", "XQd sx"), div)
    with pytest.raises(ValueError, match="bn"):
        loop.check_initial_state_nodes(cells.replace("XMb bn", "XMb bx"), div)
    with pytest.raises(ValueError, match="qn"):
        loop.check_initial_state_nodes(cells, div.replace("XMq qn", "XMq qx"))
    with pytest.raises(ValueError, match="no .subckt pfd"):
        loop.check_detector_nodes(cells.replace("pfd", "pfx"))
    # the deck sets the flops' idle states and the divider's held nodes on those nodes
    text = loop.deck("h.spice", "c.spice", {"band": 3, "fine": 8, "icp": 3, "vtune": 0.6}, 1e-9, 10e-9)
    assert ".ic v(xpll.xpfd.au)={vdd} v(xpll.xpfd.bu)={vdd} v(xpll.xpfd.su)=0" in text
    assert ".ic v(xpll.xpfd.ad)={vdd} v(xpll.xpfd.bd)={vdd} v(xpll.xpfd.sd)=0" in text
    assert "v(xpll.xdiv.x3.bn)=0" in text and "v(xpll.xdiv.qn)={vdd}" in text


def test_no_node_shunt_in_the_decks_and_the_nodesets_are_written():
    preset = {"band": 3, "fine": 8, "icp": 3, "vtune": 0.6}
    for text in (loop.deck("h.spice", "c.spice", preset, 1e-9, 10e-9),
                 loop.deck("h.spice", "c.spice", preset, 1e-9, 10e-9, op_only=True)):
        for value in re.findall(r"(?i)rshunt\s*=\s*([0-9.e+-]+)", text):
            assert float(value) >= 1e12
    text = loop.deck("h.spice", "c.spice", preset, 1e-9, 10e-9, nodesets={"xpll.vbn": 0.388217, "fb": 0.0})
    assert ".nodeset v(fb)=0 v(xpll.vbn)=0.388217" in text
    op = loop.deck("h.spice", "c.spice", preset, 1e-9, 10e-9, op_only=True)
    assert loop.op_control(loop.OP_DATA) in op and "wrdata loop.txt" not in op


def test_operating_point_nodes_and_the_words_that_fail_a_run():
    text = loop.deck("h.spice", "c.spice", {"band": 3, "fine": 8, "icp": 3, "vtune": 0.6}, 1e-9, 10e-9, op_only=True)
    vectors = {"time": np.array([0.0, 1e-13]), "vdda": np.array([1.2, 1.2]), "xpll.vbn": np.array([0.39, 0.39]),
               "xpll.xbias.a_28708_n5074#": np.array([0.5, 0.5]), "vdda#branch": np.array([-6e-3, -6e-3]),
               "n.xpll.xdiv.x2.xmpmo.nsg13_lv_pmos#NOI": np.array([0.0, 0.0]), "clk": np.array([0.0, 0.0]),
               "xpll.xdiv.x0.an": np.array([0.0, 0.0]), "rst_n": np.array([1.2, 1.2])}
    nodes = loop.op_nodes(vectors, text)
    # a node of the extraction (a trailing #) is kept; branches, device-internal nodes, the sources' nodes
    # and the nodes that the deck's .ic fixes are not
    assert nodes == {"xpll.vbn": 0.39, "xpll.xbias.a_28708_n5074#": 0.5}
    with pytest.raises(ValueError):
        loop.op_nodes({"time": np.array([0.0, 1e-13])}, text)
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xpll.dn\n"
           "Note: Source stepping completed\nInitial Transient Solution\n")
    assert len(loop.op_problems(log)) == 3
    assert loop.op_problems("Initial Transient Solution\nvdda 1.2\n") == []
